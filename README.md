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

Every analog block is drawn by a short Magic Tcl script in `layout/` from the kit's device generators: the level-shifter core (`ls_core`: edge driver, the four coupling capacitors, the floating mirrors, and the latch with its lockout), the delay line (`dline`), the output buffer (`tbuf`) and the phase detector (`phdet`). The high-side and low-side copies of each block are one drawn cell. `make layout` writes each cell's GDS in `build/layout/` and the project's own extraction of it (`layout/extract.tcl`), in which the fingers of each transistor are folded into one device, and every transistor row of `signoff/vioshift.toml` simulates those extractions.

| Cell | Size | Area (`CELL.area_um2`) | Matching drawn | Own configuration and row |
|---|---|---|---|---|
| ls_core | 110.8 um by 137.4 um | @area_ls_core um2 | capacitors, mirror halves and decoders mirrored about one axis, equal 21.85 um plate routes on metal3, floating part in a deep n-well of @dnw_area um2 | `signoff/ls_core.toml` (locked limits), `core_cmti`, planted layout fault |
| dline | 45.4 um by 32.2 um | @area_dline um2 | fifteen unit capacitors in one row with dummies, bits in common-centroid order | `signoff/dline.toml`, `dline_step` |
| tbuf | 33.2 um by 16.5 um | @area_tbuf um2 | stages in signal order, in a deep n-well of its own so the high-side copy floats on VS | `signoff/tbuf.toml`, `tbuf_delay` |
| phdet | 71.7 um by 21.7 um | @area_phdet um2 | high-side and low-side halves mirrored about one axis | `signoff/phdet.toml`, `phdet_offset` |

Each configuration checks DRC (KLayout and Magic), LVS and the extraction against the schematic, and runs its row on the extracted cell at the five corners. The areas are those of the sign-off runs named below.

![ls_core layout](doc/ls_core_layout.png)

## Results

Every figure below is from the CI run of commit b9d5d08 on a clean clone (`.ci/run`, which ran `signoff run` on `signoff/ls_core.toml` and `signoff/vioshift.toml`, both ending in SIGNOFF PASS), and the Run column names the bench. The level-shifter core is simulated from its extracted layout in every transistor row, and the delay lines, buffers, phase detector and kit selection cells from their schematics with junction areas, as the notes of the sign-off run say. signoff's own table labels every row of `signoff/vioshift.toml` as met "on the schematic", because that configuration is of kind models. The model row compares the real-number model in [model/](model/) with the transistors. Worst means the worst of the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and a figure with samples is the worst of its 10 fixed-seed mismatch samples. `signoff sim signoff/vioshift.toml BENCH --corner CORNER` repeats one bench at one corner.

| Row | Limit | tt | Worst | Run | Status |
|---|---|---|---|---|---|
| delay_rise | at most 6 ns | 3.10 ns | 4.21 ns (ss_hot) | delay | met, core extracted |
| delay_fall | at most 6 ns | 3.01 ns | 4.20 ns (ss_hot) | delay | met, core extracted |
| cmti, 10 V/ns | 0 errors | 0 | 0 | cmti | met, core extracted |
| cmti_20, 20 V/ns (stretch) | 0 errors | 0 | 0 | cmti | met, core extracted |
| core_cmti, core alone, 10 V/ns | 0 errors | 0 | 0 | core_cmti (ls_core configuration) | met, core extracted |
| skew_rise | at most 0.4 ns | 0.077 ns | 0.087 ns (ss_cold) | skew, 10 samples | met |
| skew_fall | at most 0.8 ns | 0.101 ns | 0.143 ns (ss_cold) | skew, 10 samples | met |
| skew_untrimmed (stretch, printed) | none | 0.053 ns | 0.092 ns (ss_cold) | skew, 10 samples | printed |
| skew_untrimmed_fall (project, stretch, printed) | none | 0.062 ns | 0.096 ns (ss_hot) | skew, 10 samples | printed |
| skew_drift (stretch, printed) | none | 0.007 ns | 0.020 ns (ss_cold) | drift, 10 samples at tt, ss_cold, ff_hot | printed |
| pulse_10ns | 0 missed edges | 0 | 0 | pulse | met |
| search_lsb | at most 1 LSB | 0 LSB | 0 LSB | search | met |
| supply_current | at most 200 uA | 99.2 uA | tt only | supply | met |
| operation_tt | 0 errors | 0 | tt only | operation | met |
| function | 0 errors | 0 | 0 | function | met |
| startup, with dips to 0.3, 1 and 2 V | 0 errors | 0 | 0 | startup | met |
| model_delay | at most 10 % | 0.21 % | tt only | model | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | logic | met |
| flow_drc | 0 violations | 0 | | flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.92 ns, 0.64 ns | | flow | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.54 ns, 0.15 ns | | flow | met |

The project's own rows guard the device ratings, the pulse margin, the reset levels and the crossing of the ranges that once failed:

| Row | Limit | tt | Worst | Run |
|---|---|---|---|---|
| cap_voltage (10 and 20 V/ns), and in the delay, function, dwell and operation benches | at most 5.0 V on one capacitor | 2.90 V | 3.03 V (ss_cold, dwell); 3.20 V in operation (tt only) | cmti, delay, function, dwell, operation |
| plate_driver_voltage (10 and 20 V/ns), and in the delay, function and operation benches | at most 1.98 V | 1.51 V | 1.73 V (ff_hot) | cmti, delay, function, operation |
| middle_plate_drift over 100 us at VS = 5 V | at most 0.05 V | 0.001 V | 0.002 V (ss_hot) | dwell |
| dwell_errors | 0 | 0 | 0 | dwell |
| pulse_swing | at least 70 % | 85.9 % | 78.7 % (ff_hot) | pulse |
| reset_release, on a 10 us ramp up | at most 2.85 V | 2.52 V | 2.71 V (ss_cold) | reset |
| reset_trip, on a 10 us ramp down | at least 2.1 V | 2.48 V | 2.22 V (ff_hot) | reset |
| pulse_10ns, pulse_swing, delay_rise, delay_fall and cmti at ff_cold and ff_hot with VDD 1.62 V and 2.97 V driver supplies | as the rows above | | 0 missed edges, 73.8 %, 3.53 ns, 3.46 ns, 0 errors (ff_hot) | pulse, delay, cmti |

In an earlier CI run (commit 748e505) one of the 30 drift runs (ss_cold, sample 8) stopped with a time step too small at 92 ns of its search at 27 C, and signoff printed the skew_drift row as not measured. The same deck, rerun alone and eight at once, finished every time with identical figures, and in the run above all 30 drift runs finished. The cause is not known (see the [design failures](doc/failures.rst)).

`make crossings` runs the pulse, delay, cmti, reset, startup and skew benches at 18 crossings of the specification's ranges beyond the five locked corners, outside CI. The [design review](doc/design_review.rst) records what it found. At three of them (sf at 125 C with either supply end, and ff at 125 C with high resistors) the reset trips at 2.16 V or lower (1.98 V at worst), too close to 2 V for the 200 ns dip to 2 V to reset the latch, so HO or LO stays set. That case stays open in [signoff/pending](signoff/pending), which CI prints. Only `SIGNOFF PASS` is signed off.

## Set-up

You need the `signoff` command (the project's sign-off tool, on PATH), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

`make plots` redraws the datasheet's plots and needs gnuplot as well. `make layout-png` redraws the plot of the core with KLayout, and `make crossings` runs the crossed corners (about 70 CPU minutes).

Run the main job, the operation bench at the typical corner, which prints its figures:

```
make operation
```

Run the tests, as CI does (`.ci/run` installs the Debian packages it needs and calls this):

```
make test
```

`make test` builds the sequencer, its flow and the core's layout from source, runs the tests of the measurement scripts and the sequencer's logic benches, then runs `signoff run` whole on each configuration in `signoff/`, and prints the pending list. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner.

## Run time

Wall time of one run of each bench in the CI run of commit b9d5d08, averaged over its runs, while signoff ran eight at once on this project's 8-core machine (each run is one ngspice thread, so this is close to its CPU time under that load), and the number of runs in a sign-off run. The planted faults add a cmti run and a delay run at every corner and one logic run.

| Bench | Time per run | Runs | CPU minutes |
|---|---|---|---|
| skew | 91 s | 50 (10 samples) | 76 |
| drift (three simulations a run) | 130 s | 30 (10 samples) | 65 |
| startup | 267 s | 5 | 22 |
| search | 239 s | 5 | 20 |
| function | 108 s | 5 | 9 |
| cmti | 34 s | 12 (two slews, and the crossing) | 7 |
| operation | 200 s | 1 | 3 |
| delay | 28 s | 7 | 3 |
| dwell | 38 s | 5 | 3 |
| pulse | 23 s | 7 | 3 |
| flow | 182 s | 1 | 3 |
| reset | 29 s | 5 | 2 |
| supply | 104 s | 1 | 2 |
| model | 36 s | 1 | 1 |
| logic | 1 s | 1 | 0 |

The whole of `.ci/run` took 1,812 s (30.2 minutes) of wall time and 224 CPU minutes on 8 cores, on a clean clone with an empty HOME. The sign-off of the core took about 40 s, the transistor rows of `signoff/vioshift.toml` 1,675 s and its planted faults 99 s. This misses the aim of 25 minutes by about 5 minutes: the extracted core made every transistor run slower, and the shorter sequencer benches, the stopped tester clock, the folded extraction and the longer steps of the supply and startup benches did not win it all back. The skew and drift benches, with their locked 10 samples at five and three corners, take two thirds of the CPU time. This stands in [signoff/pending](signoff/pending) as `ci_time`. The supply, startup and operation benches take steps of up to 1 ns, 500 ns and 1 ns between events. For each, a comparison against the former step limit gave the same figures: at tt for supply, at ff_hot for startup, and at tt and ss_hot for operation.
