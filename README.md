# vioshift

vioshift is the high-side gate path of a 5 V half-bridge pre-driver on SKY130. A 1.8 V PWM edge on HIN reaches the high-side gate (HO) through a capacitive level shifter that holds its state while the switch node VS slews at 10 V/ns. Complementary edges drive two matched series pairs of cap_mim_m3_1 coupling capacitors through thick-oxide cascodes, floating N-type and P-type current mirrors pass the differential edge current and block the common-mode current, and NAND gates with asymmetric thresholds set and reset a latch. An under-voltage lockout with about 0.15 V of hysteresis holds the latch reset while the floating supply is below its rising threshold (2.3 to 2.8 V over the corners), so HO comes up low after power-up and turns off cleanly when the bootstrap supply droops, and the latch drives a tapered buffer into a 1 pF gate load.

The low-side input (LIN) takes the same circuit, referred to ground, to LO behind a current-starved delay line with a 4-bit trim code. An input interlock holds HO and LO low while HIN and LIN are both high. The high side carries a copy of the line fixed at mid-scale, so the two paths match and the trim only removes mismatch. In test mode a SystemVerilog sequencer drives one pulse into both paths, reads the sign of their skew from a phase detector, and finds the code by successive approximation, so that a production tester can read and fuse it.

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

## Layout

Every analog block is drawn by a short Magic Tcl script in `layout/` from the kit's device generators: the level-shifter core (`ls_core`: edge driver, the four coupling capacitors, the floating mirrors, and the latch with its lockout), the delay line (`dline`), the output buffer (`tbuf`) and the phase detector (`phdet`). The high-side and low-side copies of each block are one drawn cell. `make layout` writes each cell's GDS in `build/layout/` and the project's own extraction of it (`layout/extract.tcl`), in which the fingers of each transistor are folded into one device, and every transistor row of `signoff/vioshift.toml` simulates those extractions. The extraction writes each device's interchangeable terminals in a fixed order and sorts the devices, so every build of a layout gives the same netlist and the solver takes the same path.

The next level-shifter core, which resends every level after a switch-node event and blanks its decoders on common-mode pulses, is in `circuits/next/` and `layout/next/`. It is described, with its review and its status, in [Output state after switch-node events](doc/output_state.rst). It is not the product yet, because its drawing takes the delay at ss_hot over 6 ns.

| Cell | Size | Area (`CELL.area_um2`) | Matching drawn | Own configuration and row |
|---|---|---|---|---|
| ls_core | 111.9 um by 137.4 um | 15,373 um2 | capacitors, mirror halves and decoders mirrored about one axis, equal 21.85 um plate routes on metal3, floating part in a deep n-well of 8,283 um2 | `signoff/ls_core.toml` (locked limits), `core_cmti`, planted layout fault |
| dline | 45.4 um by 32.2 um | 1,460 um2 | fifteen unit capacitors in one row with dummies, bits in common-centroid order | `signoff/dline.toml`, `dline_step` |
| tbuf | 33.2 um by 16.5 um | 549 um2 | stages in signal order, in a deep n-well of its own so the high-side copy floats on VS | `signoff/tbuf.toml`, `tbuf_delay` |
| phdet | 71.7 um by 21.7 um | 1,557 um2 | high-side and low-side halves mirrored about one axis | `signoff/phdet.toml`, `phdet_offset` |

Each configuration checks DRC (KLayout and Magic), LVS and the extraction against the schematic, and runs its row on the extracted cell at the five corners. The areas are those of the sign-off runs named below.

![ls_core layout](doc/ls_core_layout.png)

## Results

Every figure below is from the CI run of commit e975b43 on a clean clone with an empty HOME (`.ci/run`, which ran `signoff run` on each configuration in `signoff/`), unless its row names another run, and the Run column names the bench. All five configurations ended in SIGNOFF PASS, with 49 of 49 rows and 7 of 7 planted faults for `signoff/vioshift.toml`. The commits after e975b43 change only documents, the perturbation runner and its test (`tests/tools/perturb.test`, 36 cases), and the locked limits of `signoff/vioshift.toml`, which now sample the skew drift at tt only and print it without samples at ss_cold and ff_hot; no bench, circuit or layout changed. The CI run of commit abc92da, which holds that change, again ended in SIGNOFF PASS on all five configurations, with 49 of 49 rows and 7 of 7 planted faults, and gave the same worst-corner figure as below in every row of these tables; the skew drift rows and the run time below come from it, and its tt figures were not compared one by one. Every transistor row simulates the drawn and extracted level-shifter core, delay lines, buffers and phase detector, and every kit logic cell inside the IP from the kit's own layout of that cell, extracted (`parasitics = "c"`). signoff's own table labels every row of `signoff/vioshift.toml` as met "on the schematic", because that configuration is of kind models. The model rows compare the real-number model in [model/](model/) with the transistors. Worst means the worst of the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and a figure with samples is the worst of its 10 fixed-seed mismatch samples. `signoff sim signoff/vioshift.toml BENCH --corner CORNER` repeats one bench at one corner. The [datasheet](doc/datasheet.rst) gives every corner.

| Row | Limit | tt | Worst | Run | Status |
|---|---|---|---|---|---|
| delay_rise | at most 6 ns | 3.83 ns | 5.30 ns (ss_hot) | delay | met |
| delay_fall | at most 6 ns | 3.87 ns | 5.43 ns (ss_hot) | delay | met |
| cmti, 10 V/ns | 0 errors | 0 | 0 | cmti | met |
| cmti_20, 20 V/ns (stretch) | 0 errors | 0 | 0 | cmti | met |
| core_cmti, core alone, 10 V/ns | 0 errors | 0 | 0 | core_cmti (ls_core configuration) | met |
| skew_rise | at most 0.4 ns | 0.058 ns | 0.100 ns (ss_cold) | skew, 10 samples | met |
| skew_fall | at most 0.8 ns | 0.044 ns | 0.188 ns (ss_hot) | skew, 10 samples | met |
| skew_untrimmed (stretch, printed) | none | 0.055 ns | 0.082 ns (ss_cold) | skew, 10 samples | printed |
| skew_untrimmed_fall (project, stretch, printed) | none | 0.040 ns | 0.068 ns (ss_cold) | skew, 10 samples | printed |
| skew_drift, skew_drift_corners (stretch, printed) | none | 0.011 ns (10 samples) | 0.019 ns (ss_cold), 0.005 ns (ff_hot), without samples | drift, CI run of abc92da | printed |
| pulse_10ns | 0 missed edges | 0 | 0 | pulse | met |
| search_lsb | at most 1 LSB | 0 LSB | 0 LSB | search | met |
| supply_current | at most 200 uA | 101.2 uA | tt only | supply | met |
| operation_tt | 0 errors | 0 | tt only | operation | met |
| function | 0 errors | 0 | 0 | function | met |
| startup, with the supply source dipped to 0.3, 1 and 2 V (the supply reaches about 0.55, 1.19 and 2.11 V) | 0 errors | 0 | 0 | startup | met |
| model_delay | at most 10 % | 0.09 % | tt only | model | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | logic | met |
| flow_drc | 0 violations | 0 | | flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.92 ns, 0.64 ns | | flow | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.54 ns, 0.15 ns | | flow | met |

The project's own rows guard the device ratings, the pulse margin, the protections and the crossing of the ranges that once failed:

| Row | Limit | tt | Worst | Run |
|---|---|---|---|---|
| interlock_errors (HIN and LIN overlapping both ways, together, and one inside the other) | 0 | 0 | 0 | interlock |
| interlock_overlap (HO and LO both above half supply) | at most 0 ns | 0 ns | 0 ns | interlock |
| uvlo_rising (first HO pulse on a ramp up, HIN every 200 ns) | at most 2.85 V | 2.66 V | 2.83 V (ss_cold) | uvlo |
| uvlo_falling (HO off on a ramp down, HIN high) | at least 2.1 V | 2.49 V | 2.22 V (ff_hot) | uvlo |
| uvlo_errors | 0 | 0 | 0 | uvlo |
| uvlo_hysteresis, smaller core | at least 0.1 V | 0.15 V | 0.12 V (ff_cold) | reset |
| reset_release, reset_trip (both cores, 10 us ramps) | at most 2.85 V, at least 2.1 V | 2.63 V, 2.48 V | 2.81 V (ss_cold), 2.22 V (ff_hot) | reset |
| reset_release, reset_trip and uvlo_hysteresis under mismatch (printed) | none | 2.61 to 2.71 V, 2.41 to 2.49 V, 0.13 to 0.16 V | tt only | reset, 10 samples |
| min_pulse (shortest pulse passed with every longer one) | at most 10 ns | 0.95 ns | 1.05 ns (ss_hot) | minpulse |
| short_pulse_stuck (outputs left high after a pulse, 25 ps steps from 1.3 to 0.8 ns) | 0 | 0 | 0 | minpulse |
| core_pulse (shortest pulse at either core's input, tt and ss) | at least 1.2 ns | 1.59 ns | 1.59 ns (tt) | corepulse |
| core_pulse_ff (the same at ff) | at least 0.7 ns | | 1.03 ns (ff_cold) | corepulse |
| model_protect (model's own checks of the protections) | 0 failures | 0 | tt only | model |
| model_delay_corners (printed) | none | | 0.16 % (ss_cold) | model |
| cap_voltage (10 and 20 V/ns), and in the delay, function, dwell and operation benches | at most 5.0 V on one capacitor | 2.90 V | 3.03 V (ss_cold, dwell); 3.20 V in operation (tt only) | cmti, delay, function, dwell, operation |
| plate_driver_voltage (10 and 20 V/ns), and in the delay, function and operation benches | at most 1.98 V | 1.50 V | 1.72 V (ff_hot) | cmti, delay, function, operation |
| middle_plate_drift over 100 us at VS = 5 V | at most 0.05 V | 0.0013 V | 0.0025 V (ss_hot) | dwell |
| dwell_errors | 0 | 0 | 0 | dwell |
| pulse_swing | at least 70 % | 85.9 % | 78.7 % (ff_hot) | pulse |
| pulse_10ns, pulse_swing, delay_rise, delay_fall and cmti at ff_cold and ff_hot with VDD 1.62 V and 2.97 V driver supplies | as the rows above | | 0 missed edges, 73.9 %, 4.28 ns, 4.30 ns, 0 errors (ff_hot) | pulse, delay, cmti |

Two printed rows show what the present core does not yet meet (both stand in [signoff/pending](signoff/pending)):

| Row | Limit | tt | Other corners | Run |
|---|---|---|---|---|
| follow_errors, VS following HO and LO at 10 V/ns, pulses and gaps of 0.5 to 10 ns (stretch) | 0 | 3 | not run in CI | follow |
| ring_errors, 30 % ring, 10 and 20 V/ns (stretch) | 0 | 4, 4 | ss_cold 4, 2; ss_hot 0, 0; ff_cold 1, 1; ff_hot 2, 2 | ring |
| ring_errors_50, 50 % ring, 10 and 20 V/ns (stretch) | 0 | 5, 4 | up to 8 (ff_cold) | ring |

Each drawn block's own configuration runs one row on the block alone at the five corners, on its extraction:

| Configuration | Row | Limit | tt | Worst |
|---|---|---|---|---|
| `signoff/dline.toml` | dline_step, mean trim step | 0.04 to 0.2 ns | 0.089 ns | 0.080 to 0.091 ns |
| `signoff/tbuf.toml` | tbuf_delay into 1 pF | at most 1.6 ns | 0.86 ns | 1.21 ns (ss_hot) |
| `signoff/phdet.toml` | phdet_offset | at most 40 ps | 6.0 ps | 9.7 ps (ss_hot) |
| `signoff/ls_core.toml` | core_cmti | 0 errors | 0 | 0 |

`make crossings` runs the pulse, delay, cmti, reset, startup and skew benches at 18 crossings of the specification's ranges beyond the five locked corners, outside CI. It was not run on this commit. The [design review](doc/design_review.rst) records what its earlier runs found, and the lockout's crossings stay open in [signoff/pending](signoff/pending), which CI prints. Only `SIGNOFF PASS` is signed off.

## Run time

The CI run of commit abc92da took 3,290 s (54.8 minutes) of wall time on 8 cores, on a clean clone with an empty HOME and the locked limits beside it, with no other simulation on the machine: the rows of `signoff/vioshift.toml` 2,725 s, its seven planted faults 498 s, and the rest (the build, the tool tests and the four block configurations) about 67 s. The table gives the wall time of one run of each bench in that run, taken from the first and last file times of its run folder and averaged over its runs, while signoff ran up to eight at once (each run is one ngspice thread), the number of runs, and their sum in minutes, 319 in all. The CI run of e975b43 took 5,617 s and 621 run-minutes, with 30 drift runs and two other simulations sharing the machine.

| Bench | Time per run | Runs | Minutes |
|---|---|---|---|
| skew | 107 s | 50 (10 samples) | 89 |
| drift (three simulations a run) | 151 s | 12 (10 samples at tt) | 30 |
| startup | 355 s | 5 | 30 |
| search | 338 s | 5 | 28 |
| uvlo | 317 s | 5 | 26 |
| minpulse | 278 s | 5 | 23 |
| ring | 52 s | 20 | 17 |
| function | 135 s | 5 | 11 |
| reset | 37 s | 15 (10 samples at tt) | 9 |
| follow | 554 s | 1 | 9 |
| interlock | 84 s | 5 | 7 |
| corepulse | 81 s | 5 | 7 |
| cmti | 34 s | 12 | 7 |
| model | 56 s | 5 | 5 |
| dwell | 55 s | 5 | 5 |
| operation | 250 s | 1 | 4 |
| delay | 33 s | 7 | 4 |
| pulse | 27 s | 7 | 3 |
| flow | 178 s | 1 | 3 |
| supply | 110 s | 1 | 2 |

This is over the aim of 25 minutes and the specification's 30, and it stands in [signoff/pending](signoff/pending) as `ci_time`. The planted minimum-width faults now rerun only the short corepulse deck, which took the fault check from 1,310 s to 436 s.

## Set-up

You need the `signoff` command (the project's sign-off tool, on PATH), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

`make plots` redraws the datasheet's plots and needs gnuplot as well. `make layout-png` redraws the plots of the drawn cells with KLayout, and `make crossings` runs the crossed corners (about 70 CPU minutes). `make perturb` reruns deck benches at tt and at each bench's worst corner with small perturbations (the extracted netlists in another order, a stimulus edge moved by 1 ps, `reltol` at 2e-3 and 5e-4, `method=gear`, the step limit halved) and compares each verdict with the unperturbed run, for example `make perturb BENCHES="delay cmti" CORNERS=tt`. Neither is part of CI.

Run the main job, the operation bench at the typical corner, which prints its figures:

```
make operation
```

Run the tests, as CI does (`.ci/run` installs the Debian packages it needs and calls this):

```
make test
```

`make test` builds the sequencer, its flow and every drawn cell from source, runs the tests of the measurement scripts and the sequencer's logic benches, then runs `signoff run` whole on each configuration in `signoff/`, and prints the pending list. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner.

