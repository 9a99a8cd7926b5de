# vioshift

vioshift is the high-side gate path of a 5 V half-bridge pre-driver on SKY130. A 1.8 V PWM edge on HIN reaches the high-side gate (HO) through a capacitive level shifter that holds its state while the switch node VS slews at 10 V/ns. Complementary edges drive a matched pair of cap_mim_m3_1 coupling capacitors, floating N-type and P-type current mirrors pass the differential edge current and block the common-mode current, and NAND gates with asymmetric thresholds set and reset a latch. The latch comes up reset as the floating supply ramps and drives a tapered buffer into a 1 pF gate load.

The low-side input (LIN) takes the same circuit, referred to ground, to LO behind a current-starved delay line with a 4-bit trim code. The high side carries a copy of the line fixed at mid-scale, so the two paths match and the trim only removes mismatch. In test mode a SystemVerilog sequencer drives one pulse into both paths, reads the sign of their skew from a phase detector, and finds the code by successive approximation, so that a production tester can read and fuse it.

```
             VDD domain (1.8 V)           floating domain VB/VS (3.3 V, deep n-well)
HIN ────mux── dline, code 1000 ── ls_core: edge_drv ═ C_A,C_B ═ fmirror ─ setreset ── tbuf ── HO (1 pF to VS)
TPULSE ─┬┘                                                                                         │
        └mux─ dline, CODE ─────── ls_core (same cell on VCC/VSS) ────────────────── tbuf ── LO (1 pF to VSS)
LIN ─────┘                                                                                         │
TRIM, TCODE ─mux─ CODE   phdet (VCC domain, enabled by TEST) ◄──────────── HO, LO ─────────────────┘
                            └─ SIGN ──► trim_sar (SystemVerilog, clocked by TCK) ──► TPULSE, TCODE, DONE
```

The [datasheet](doc/datasheet.rst) gives the pins, conditions and characteristics. The [design review](doc/design_review.rst) keeps the faults found in the plan, and the [design failures](doc/failures.rst) the ones met in design.

## Results

Every transistor figure below comes from the schematic (transistor netlists with junction areas and estimated wire loads). No block is drawn yet, so none comes from an extracted layout. The model row compares the real-number model in [model/](model/) with the schematic. Every figure is from the sign-off run that `make test` makes (`signoff run signoff/vioshift.toml`, which ended in SIGNOFF PASS for the rows it judges), and the Run column names the bench. `signoff sim signoff/vioshift.toml BENCH --corner CORNER` repeats one bench at one corner. Worst means the worst of the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and a figure with samples is the worst of its 10 fixed-seed mismatch samples.

| Row | Limit | tt | Worst | Run | Status |
|---|---|---|---|---|---|
| delay_rise | at most 6 ns | 2.44 ns | 3.21 ns (ss_hot) | delay | met on the schematic, layout not drawn |
| delay_fall | at most 6 ns | 2.43 ns | 3.34 ns (ss_hot) | delay | met on the schematic, layout not drawn |
| cmti, 10 V/ns | 0 errors | 0 | 0 | cmti | met on the schematic, layout not drawn |
| cmti_20, 20 V/ns (stretch) | 0 errors | 0 | 0 | cmti | met on the schematic |
| skew_rise | at most 0.4 ns | 0.066 ns | 0.101 ns (ss_hot) | skew, 10 samples | met on the schematic |
| skew_fall | at most 0.8 ns | 0.113 ns | 0.251 ns (ss_hot) | skew, 10 samples | met on the schematic |
| skew_untrimmed (stretch, printed) | none | 0.068 ns | 0.085 ns (ss_hot) | skew, 10 samples | printed |
| skew_drift (stretch, printed) | none | 0.009 ns | 0.020 ns (ss_cold) | drift, 10 samples at tt, ss_cold, ff_hot | printed |
| pulse_10ns | 0 missed edges | 0 | 0 | pulse | met |
| cap_voltage (project, stretch) | at most 5.0 V | 5.74 V | 5.85 V (ss_cold) | cmti | unmet, printed |
| plate_driver_voltage (project, stretch) | at most 1.98 V | 1.89 V | 2.05 V (ff_cold, ff_hot) | cmti | unmet at ff corners, printed |
| search_lsb | at most 1 LSB | 0 LSB | 0 LSB | search | met |
| supply_current | at most 200 uA | 46.8 uA | tt only | supply | met |
| operation_tt | 0 errors | 0 | tt only | operation | met |
| function | 0 errors | 0 | 0 | function | met |
| startup | 0 errors | 0 | 0 | startup | met |
| model_delay | at most 10 % | 0.20 % | tt only | model | met (model against the schematic) |
| logic_bench | 0 failures | 0 | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | logic | met |
| flow_drc | 0 violations | 0 | | flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.92 ns, 0.64 ns | | flow | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.54 ns, 0.15 ns | | flow | met |

Everything not met or not built is listed in [signoff/pending](signoff/pending), which CI prints. Only `SIGNOFF PASS` is signed off. The sign-off run ends in `SIGNOFF PASS` because every row it judges is met on the schematic, but the specification asks for the delay and cmti rows on the extracted core, and the core is not drawn yet. The pending items (the core's layout, its planted layout fault, the coupling-capacitor and plate-driver stress, and a restart from a partly discharged supply) are open.

## Set-up

You need the `signoff` command (the project's sign-off tool, on PATH), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, KLayout, Tcl 8.6 with tcllib, and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

`make plots` redraws the datasheet's plots and needs gnuplot as well.

Run the main job, the operation bench at the typical corner, which prints its figures:

```
make operation
```

Run the tests, as CI does (`.ci/run` installs the Debian packages it needs and calls this):

```
make test
```

`make test` builds the sequencer and its flow from source, runs the tests of the measurement scripts and the sequencer's logic benches, then runs `signoff run` whole on each configuration in `signoff/`, and prints the pending list. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner.

## Run time

CPU time of one run of each bench at tt (from `signoff sim` of that bench), and the number of runs in a sign-off run, on this project's 8-core machine. The planted faults add a cmti run and a delay run at every corner and one logic run.

| Bench | CPU per run | Runs |
|---|---|---|
| delay | 10 s | 5 |
| cmti | 12 s | 10 (two slews) |
| pulse | 8 s | 5 |
| function | 36 s | 5 |
| supply | 108 s | 1 |
| startup | 76 s | 5 |
| model | 16 s | 1 |
| skew | 44 s | 50 (10 samples) |
| drift | 66 s | 30 (10 samples) |
| search | 96 s | 5 |
| operation | 205 s | 1 |
| logic | 1 s | 1 |
| flow | 107 s | 1 |

The whole of `.ci/run` took 758 s of wall time on 8 cores, on a clean clone with an empty HOME, of which the sign-off run took 729 s for its rows and 26 s for its planted faults.
