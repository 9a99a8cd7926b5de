# vioshift model

`vioshift_model.sv` is a real-number SystemVerilog model of the vioshift gate path for system simulation. Every pin carries a voltage as a `real`. Each block turns its input into a logic level at half of its own supply and drives its output to one rail or the other after a propagation delay, with separate rising and falling delays. The blocks follow the schematic:

| Module | Cell | Behaviour |
|---|---|---|
| `select_model` | mux2i_1, nor2_1 and nor2_2 | Passes HIN (or LIN) with TEST low and TPULSE with TEST high, and holds the path low while the other input is high outside test mode |
| `dline_model` | dline | Delay of `base + code * step` for each edge, code from D3 to D0 |
| `min_width_model` | maj3_2 and two dlygate4sd3_1 | Holds every level of the line output for at least the minimum width |
| `ls_core_model` | ls_core | A rising input edge sets a latch on the floating supply and a falling edge resets it, with an under-voltage lockout on that supply |
| `tbuf_model` | tbuf | Drives HO between VS and VB (LO between VSS and VCC) |
| `phdet_model` | phdet | Ideal arbiter with no delay. SIGN is high while HO holds the grant |
| `vioshift_model` | vioshift | Both paths, the code selection (TCODE in test mode, else TRIM) and the phase detector |

The high-side line is fixed at code 1000, and the low-side line takes the selected code, as in the circuit. Pulses shorter than a block's delay are absorbed by that block, because the delays are inertial.

## Ports

`vioshift_model` has the ports of the `vioshift` subcircuit, in the same order.

| Port | Direction | Description |
|---|---|---|
| hin, lin | input | PWM inputs, VDD domain |
| ho | output | High-side gate, VS or VB |
| lo | output | Low-side gate, VSS or VCC |
| vb, vs | input | Floating supply of the high side |
| vcc | input | Low-side driver supply |
| vdd, vss | input | Logic supply and ground |
| test | input | Test mode, selects TPULSE and TCODE |
| tpulse | input | Test pulse into both paths |
| tcode3 to tcode0 | input | Trial code from the sequencer |
| trim3 to trim0 | input | Fused trim code |
| sign | output | Phase detector output, VDD domain |

## Parameters

Delays are in ns, levels in V, and every parameter applies to both paths. The delay defaults are below the figures that the `model` bench now gives at tt (0.108 ns against 0.188 ns for `select_rise_ns`, for example), so pass the figures of your own corner from that bench. The defaults of the protections are tt figures.

| Parameter | Default | Measured as |
|---|---|---|
| select_rise_ns, select_fall_ns | 0.108, 0.149 | HIN to the line input, loaded by a dline |
| dline_base_rise_ns, dline_base_fall_ns | 0.275, 0.302 | Delay at code 1000 less eight steps |
| dline_step_rise_ns, dline_step_fall_ns | 0.079, 0.073 | Code 15 delay less code 0 delay, over 15 |
| ls_core_rise_ns, ls_core_fall_ns | 0.705, 0.642 | Line output to core output, loaded by tbuf and 1 pF |
| tbuf_rise_ns, tbuf_fall_ns | 0.716, 0.749 | Core output to HO, into 1 pF |
| min_width_ns | 1.067 | Shorter of the high and low pulses that the stage gives for a 0.4 ns input pulse (`min_width_ns` of the `model` bench) |
| por_v | 2.605 | Rising threshold of the lockout, `reset_release_v` of the `reset` bench |
| uvlo_fall_v | 2.426 | Falling threshold of the lockout, `reset_trip_v` of the `reset` bench |

The `model` bench passes its own `min_width_ns` to the protection testbench at each corner. The lockout levels come from the `reset` bench at tt, which the `model` bench does not run. The model stops with an error when `uvlo_fall_v` is above `por_v`.

## Interlock

Outside test mode, HIN and LIN both high hold HO and LO low. Each path follows its own input again once the other input falls, so HIN rising during a LIN pulse brings HO up only when LIN falls. In test mode the interlock is off, because TPULSE drives both paths at once. An edge of the other input reaches the line after the select delay of that edge, as a HIN edge would.

## Minimum width

Between each delay line and its core, a majority stage holds every level of its output for at least `min_width_ns`. A pulse that flips the stage leaves it at least that long, and an input change that reverts within that time is absorbed. The gate's own delay is part of the line figures, so the stage adds no delay to an edge.

The line's inertial delay already absorbs a pulse shorter than the line, so through the whole path the stage only stretches pulses that pass the line but are shorter than `min_width_ns`. With the default figures these are HIN pulses from about 0.87 ns to 1.05 ns. With the figures of the `model` bench at tt the line is slower than the stage, and no pulse through the path is stretched.

## Under-voltage lockout

Each core holds its latch reset while its supply (VB - VS for HO, VCC for LO) is below `por_v`. Once the supply has risen above `por_v`, the lockout asserts again only when it falls below `uvlo_fall_v`. A supply that dips and recovers between the two levels leaves the output as it was.

After a lockout, and after power-up, the output stays low until the next rising input edge that arrives with the supply above `por_v`, even if the input is already high. An input that is high at time zero with the supplies already up counts as a rising edge.

The lockout must last 1 ns (`por_filter_ns` of `ls_core_model`) before the latch resets, so you can drive VB and VS from separate processes.

## Checking the model

The `model` bench characterises the blocks at each corner, runs this model with those figures and compares its HIN to HO delay with the transistors, both edges, with VS held at 0 V. It then runs the protection testbench (`benches/model/protect_tb.sv`) with the same figures and the corner's minimum width, and prints the number of failed checks as `model_protect_failures`:

```
signoff sim -j 1 signoff/vioshift.toml model --corner tt --out build/model-tt
```

At tt the model gives 3.735 ns rising and 3.701 ns falling against 3.741 ns and 3.706 ns for the transistors, an error of 0.17 % (the limit is 10 %), and no protection check fails.

The protection testbench prints one line for each check:

| Group | Checks |
|---|---|
| Interlock | HIN then LIN, LIN then HIN, both together with no output pulse, and test mode with both inputs high |
| Minimum width | The stage alone with high and low pulses of 0.3 widths, a pulse of 1.5 widths, and a change inside its hold; HIN pulses of half the line delay, just past it and of three widths |
| Lockout | VB ramped at 1 mV/ns with HIN high, down to 50 mV above `uvlo_fall_v` and back, down to 2 V (HO off within 10 mV below `uvlo_fall_v`), up with HIN edges below and above `por_v`, and up once more with HIN pulsed every 20 ns (first HO pulse within 30 mV above `por_v`) |

## Limits

The model has no slew, so a delay does not depend on the edge that drives the block or on the load beyond the one it was measured with. Switch-node transients never disturb the latch, which the `cmti` bench checks on the transistors instead. The phase detector has no delay and no offset, and it grants a tie to HO. The lockout levels do not move with the corner or with the supply's slew, and the lockout has no delay of its own beyond the 1 ns filter.
