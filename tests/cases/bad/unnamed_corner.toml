kind = "models"

[library]
cells = ["INVx1_ASAP7_75t_R"]

[[corner]]
name = "tt_0p70v_25c"

[[corner]]
process = "tt"
