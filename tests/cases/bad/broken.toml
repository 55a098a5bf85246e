kind = "models"
[library
cells = ["INVx1_ASAP7_75t_R"]
