# vioshift model

`vioshift_model.sv` is a real-number SystemVerilog model of the vioshift gate path for system simulation. Every pin carries a voltage as a `real`. Each block turns its input into a logic level at half of its own supply and drives its output to one rail or the other after a propagation delay, with separate rising and falling delays. The blocks follow the schematic:

| Module | Cell | Behaviour |
|---|---|---|
| `select_model` | mux2i_1 then inv_2 | Passes HIN (or LIN) with TEST low and TPULSE with TEST high |
| `dline_model` | dline | Delay of `base + code * step` for each edge, code from D3 to D0 |
| `ls_core_model` | ls_core | A rising input edge sets a latch on the floating supply and a falling edge resets it |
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

Delays are in ns and apply to both paths. The defaults are the block figures of the `model` bench at tt, and you should pass the figures of your own corner from that bench (for example `select_rise_ns=0.108`).

| Parameter | tt value | Measured as |
|---|---|---|
| select_rise_ns, select_fall_ns | 0.108, 0.149 | HIN to the line input, loaded by a dline |
| dline_base_rise_ns, dline_base_fall_ns | 0.275, 0.302 | Delay at code 1000 less eight steps |
| dline_step_rise_ns, dline_step_fall_ns | 0.079, 0.073 | Code 15 delay less code 0 delay, over 15 |
| ls_core_rise_ns, ls_core_fall_ns | 0.705, 0.642 | Line output to core output, loaded by tbuf and 1 pF |
| tbuf_rise_ns, tbuf_fall_ns | 0.716, 0.749 | Core output to HO, into 1 pF |
| por_v | 2.0 | Floating supply (VB - VS) below which the latch is held reset |

The power-on reset level is the release level seen in design at tt. The bench does not measure it.

## Power-up

Each latch is reset while its floating supply is below `por_v` and stays reset when the supply comes up, so HO and LO stay low until the next rising input edge, even if the input is already high. The supply must stay low for 1 ns (`por_filter_ns` of `ls_core_model`) before the latch resets, so you can drive VB and VS from separate processes. An input that is high at time zero with the supplies already up counts as a rising edge.

## Checking the model

The `model` bench characterises the blocks at each corner, runs this model with those figures and compares its HIN to HO delay with the transistors, both edges, with VS held at 0 V:

```
signoff sim signoff/vioshift.toml model --corner tt
```

At tt the model gives 2.436 ns rising and 2.424 ns falling against 2.441 ns and 2.424 ns for the transistors, an error of 0.2 % (the limit is 10 %).

## Limits

The model has no slew, so a delay does not depend on the edge that drives the block or on the load beyond the one it was measured with. Switch-node transients never disturb the latch, which the `cmti` bench checks on the transistors instead. The phase detector has no delay and no offset, and it grants a tie to HO.
