# Probes for the second design review

These decks and scripts were run once to test the five cases of the second review of the plan. Their results are entered in `doc/design_review.rst`. They gate nothing.

| case | file | run from this folder |
|---|---|---|
| 1 | `aoi22_a1_states.sp`, `maj_a_states.sp` | `python3 convert_cell.py $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp AOI22xp5_ASAP7_75t_L ../../../build/probes/AOI22xp5_ASAP7_75t_L.sp` (likewise `_SL` and `MAJx2_ASAP7_75t_SL`), then `ngspice -b DECK` with a `.spiceinit` that loads `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` and sets `num_threads=1` |
| 2 | `rc_line_ramp.sp` | `ngspice -b rc_line_ramp.sp > ../../../build/probes/rc_line_ramp.log` |
| 3 | `single_pole.py` | `python3 single_pole.py`, after case 2 |
| 5 | `projection.py` | `python3 projection.py` |

Case 4 concerns the CI budget and needed no simulation. The converted cell netlists are kept under `build/`, never in the repository.
