vioshift datasheet
==================

vioshift carries a 1.8 V PWM input to the high-side gate of a 5 V half bridge
through a capacitive level shifter, and the low-side input to the low-side
gate through a matched path with a 4-bit delay trim. A phase detector and a
successive-approximation sequencer find the trim code in test mode.

Every figure here comes from the transistor schematic with junction areas and
estimated wire loads, in the sign-off run that ``make test`` makes (the bench
is named beside each figure). ``signoff sim signoff/vioshift.toml BENCH
--corner CORNER`` repeats one bench at one corner. No block is drawn
yet, so no figure comes from an extracted layout. The real-number model in
``model/`` agrees with the transistors' HIN to HO delay within 0.2 % at tt
(bench model).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Domain
     - Range
     - Function
   * - HIN
     - input
     - VDD
     - 0 to VDD
     - high-side PWM input
   * - LIN
     - input
     - VDD
     - 0 to VDD
     - low-side PWM input
   * - HO
     - output
     - VB, VS
     - VS to VB
     - high-side gate, 1 pF load to VS
   * - LO
     - output
     - VCC, VSS
     - 0 to VCC
     - low-side gate, 1 pF load to VSS
   * - VB
     - supply
     - floating
     - VS + 2.97 to VS + 3.63 V
     - high-side supply from the bootstrap capacitor
   * - VS
     - supply
     - switch node
     - 0 to 5 V
     - high-side return
   * - VCC
     - supply
     - low side
     - 2.97 to 3.63 V
     - low-side driver supply
   * - VDD
     - supply
     - logic
     - 1.62 to 1.98 V
     - input, delay line and phase detector output supply
   * - VSS
     - ground
     -
     -
     - substrate and low-side return
   * - TEST
     - input
     - VDD
     - 0 to VDD
     - test mode: TPULSE drives both paths and TCODE the low-side trim
   * - TPULSE
     - input
     - VDD
     - 0 to VDD
     - test pulse from the sequencer
   * - TCODE[3:0]
     - input
     - VDD
     - 0 to VDD
     - trial code from the sequencer
   * - TRIM[3:0]
     - input
     - VDD
     - 0 to VDD
     - fused trim code, used outside test mode
   * - SIGN
     - output
     - VDD
     - 0 to VDD
     - 1 when HO rises before LO (low side late), valid in test mode

Sequencer ports
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - TCK, up to 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - test
     - input
     - test mode, synchronised
   * - start
     - input
     - a synchronised rising edge in test mode starts a search
   * - sign
     - input
     - SIGN from the phase detector, synchronised
   * - pulse
     - output
     - TPULSE, high for two TCK cycles of every six
   * - code[3:0]
     - output
     - TCODE, 1000 at start, held after the search until test mode ends
   * - busy, done
     - output
     - search running, code found

A search takes four decisions of six TCK cycles each. The code settles for at
least two cycles before each rising TPULSE, and SIGN is sampled on the edge
that ends TPULSE, while both outputs are still high. The tester reads TCODE
before it leaves test mode and fuses it into TRIM.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VCC and VB - VS
     - 2.97
     - 3.3
     - 3.63
     - V
   * - VS
     - 0
     -
     - 5
     - V
   * - VS slew
     -
     -
     - 10
     - V/ns
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Start-up time, supplies up to first input edge
     - 2
     -
     -
     - us

After power-up HO and LO stay low until the next rising edge of their inputs.
Hold the inputs low or static for the start-up time, because the mirror bias
takes about 1 us to settle and an edge in that time can be missed on one
side.

Characteristics
---------------

The corners are tt (1.8 V, 3.3 V, 27 C), ss_cold and ss_hot (1.62 V, 2.97 V,
-40 C and 125 C, resistors and capacitors high), ff_cold and ff_hot (1.98 V,
3.63 V, -40 C and 125 C, resistors and capacitors low). Skew figures are the
worst of 10 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Bench
   * - HIN to HO delay, rising (ns)
     - 2.44
     - 2.68
     - 3.21
     - 1.91
     - 2.39
     - 6
     - delay
   * - HIN to HO delay, falling (ns)
     - 2.43
     - 2.81
     - 3.34
     - 1.89
     - 2.36
     - 6
     - delay
   * - HO errors at 10 and 20 V/ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - cmti
   * - Rising skew after the search (ns)
     - 0.066
     - 0.089
     - 0.101
     - 0.070
     - 0.069
     - 0.4
     - skew
   * - Falling skew after the search (ns)
     - 0.113
     - 0.148
     - 0.251
     - 0.085
     - 0.091
     - 0.8
     - skew
   * - Rising skew at code 1000 (ns)
     - 0.068
     - 0.074
     - 0.085
     - 0.052
     - 0.052
     -
     - skew
   * - Skew drift from -40 C to 125 C (ns)
     - 0.009
     - 0.020
     - not run
     - not run
     - 0.005
     -
     - drift
   * - Search distance from the best code (LSB)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - search
   * - Missed edges of a 10 ns pulse
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - pulse
   * - Errors under complementary switching
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - function
   * - Start-up errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - startup

At tt the supplies draw 46.8 uA in all at 2 MHz with VS held and test mode
off (VDD 4.7 uA, VCC 21.3 uA, VB 20.8 uA, limit 200 uA, bench supply), and
the operation bench (power-up, switching with VS following, the search and
switching with the fused code) has no error.

The trim step is 79 ps at tt, from -650 ps of skew at code 0 to +540 ps at
code 15 in the search bench.

.. image:: plots/skew_vs_code.png

.. image:: plots/delay_corners.png

.. image:: plots/function_tt.png

The plots are drawn by ``make plots`` (``doc/plots/plots.tcl``), which runs
the search and function benches at tt and the delay bench at every corner.

Device stress
-------------

The cmti bench prints the largest voltage across a high-side coupling
capacitor and across the 1.8 V bottom-plate drivers. Both exceed their ranges
at some corners, and both stand open.

.. list-table::
   :header-rows: 1

   * - Stress
     - Worst
     - Corner
     - Range
   * - Across a coupling capacitor
     - 5.85 V
     - ss_cold
     - 0 to 5.0 V, where the kit's MIM model is valid (SkyWater SKY130 PDK
       documentation, device details, MiM capacitors)
   * - Drain to source of a plate driver
     - 2.05 V
     - ff_cold and ff_hot
     - 1.98 V, the 1.8 V devices' range

The top plates rest about 0.6 to 0.85 V above VS, so with VS at 5 V and a
bottom plate at 0 V a capacitor holds about 5.9 V. A series pair of
capacitors or a bottom-plate swing that follows VS would bring it inside the
range. The plate drivers are pushed above VDD by the switch-node current
through the capacitors while VDD is already at 1.98 V.

The phase detector's inputs sit behind series 5 V clamps with their gates at
VCC, sized for HO at up to 8.63 V above VSS. A block-level run during design
showed at most 5.0 V gate to drain on them, but no bench of the project
covers HO at that level yet. The deep n-well junctions see up to 8.63 V
against the 16.95 V breakdown of the kit's junction model.

Planned areas
-------------

The top level carries the deep n-well junctions and the bottom-plate
capacitance at the planned areas: each floating well is 50 um by 40 um with a
p-well of 35 um by 35 um, and each met3 bottom plate is 7.3 um by 7.3 um
(1.85 fF to the substrate from the kit's Magic extraction rules).

Known limits
------------

- A supply that falls to about 0.3 V and ramps again within 200 ns, with the
  inputs held high, brought HO up high at ff_hot. This was seen in the
  startup bench while its off time was 200 ns. The bench now ramps from a
  fully discharged supply, and the supplies must be held off for 3 us before
  a restart.
- The rising and falling skews of one path pair can differ in sign, because
  the sense inverter of the delay line has its own threshold mismatch, so the
  code found for the rising edge does not trim the falling edge.
