vioshift datasheet
==================

vioshift carries a 1.8 V PWM input to the high-side gate of a 5 V half bridge
through a capacitive level shifter, and the low-side input to the low-side
gate through a matched path with a 4-bit delay trim. A phase detector and a
successive-approximation sequencer find the trim code in test mode.

The level shifter couples each edge through a series pair of
cap_mim_m3_1 capacitors on each side, driven from 1.8 V through thick-oxide
cascodes. An under-voltage lockout with hysteresis on each driver supply
holds its latch reset while that supply is low, and an input interlock holds
both outputs low while both inputs are high.

Every figure here comes from the sign-off run that ``make test`` makes (the
bench is named beside each figure), in the CI run of commit e975b43 (named
in the README), unless the text names another run. The
level-shifter core, the delay lines, the output buffers and the phase
detector are simulated from their drawn layouts, extracted by
``layout/extract.tcl``, and the kit's logic cells inside the IP from the
kit's own layouts of those cells, extracted. ``signoff sim
signoff/vioshift.toml BENCH --corner CORNER`` repeats one bench at one
corner. The real-number model in ``model/`` agrees
with the transistors' HIN to HO delay within 0.09 % at tt and within
0.16 % at the four other corners (bench model).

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
before it leaves test mode and fuses it into TRIM. Hold VS at VSS during the
search. The phase detector reads HO against ground. With VS at 5 V, HO reads
high throughout, SIGN stays 1 whatever the skew, and the search fails.

Absolute maximum ratings
------------------------

Stresses beyond these can damage the devices. The ratings are those of the
SkyWater PDK documentation (device details) for the devices that carry each
pin, and the worst case is the largest value that a bench of the project
measured at any corner.

.. list-table::
   :header-rows: 1

   * - Pin or device
     - Maximum
     - Set by
     - Worst measured
   * - VDD to VSS
     - 1.98 V
     - the specification's range; 1.8 V FETs are rated 0 to 1.95 V
     - 1.98 V (ff corners)
   * - HIN, LIN, TEST, TPULSE, TCODE, TRIM to VSS
     - VDD
     - 1.8 V FET gates of the kit's logic cells
     - VDD
   * - VCC to VSS, VB to VS
     - 3.63 V
     - the specification's range; no bench goes higher
     - 3.63 V (ff corners)
   * - VS to VSS
     - 0 to 5 V, 20 V/ns
     - the coupling capacitors, the phase detector's clamps and the deep
       n-well junction, at the levels below
     - 5 V at 20 V/ns (cmti)
   * - One coupling capacitor
     - 5.0 V
     - MiM capacitor, 0 to 5.0 V
     - 3.03 V (ss_cold, dwell)
   * - Drain to source of a 1.8 V plate driver
     - 1.95 V
     - 1.8 V FETs, 0 to 1.95 V
     - 1.72 V (ff_hot, function and cmti at 20 V/ns)
   * - Deep n-well to substrate
     - 16.95 V
     - breakdown of the kit's junction model
     - 8.63 V (VS at 5 V, VB 3.63 V above it)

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

Under-voltage lockout
---------------------

Each core holds its latch reset while its driver supply (VB - VS for HO, VCC
for LO) is below a rising threshold, and releases it only above that level.
Once released, the lockout asserts again only when the supply falls below a
lower, falling threshold, so a drooping bootstrap supply turns HO off
cleanly instead of leaving the high-side switch half on. After the lockout,
HO stays low until the next rising edge of HIN above the rising threshold,
because the latch is set by edges only. A collapse of VB - VS to 0.3 V with
20 ns edges both ways fails this. Nothing conducts at 0.3 V, so the latch
keeps its state, and HO comes back high without a HIN edge. The rising
threshold sits below the lowest floating supply of 2.97 V, and the falling
threshold above 2.1 V, so a dip of the supply to 2 V resets the latch at the
five corners. Down to the falling threshold HO stays at VB with its 1 pF
load (bench uvlo), and the tapered buffer still switches 1 pF from rail to
rail: its delay is 1.5 to 1.9 ns with 2.1 V across it, against 0.9 to
1.2 ns at the corners' own supplies, and grows to 3.4 to 4.7 ns at 1.5 V,
where the gate is no longer fully enhanced in time
(``signoff sim signoff/tbuf.toml tbuf_delay --corner
ss_cold,ss_hot,tt --at vdrv=2.1,1.8,1.5``, on the extracted buffer).

.. list-table::
   :header-rows: 1

   * - Lockout level
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Bench
   * - Rising, HO back at the first HIN edge (V)
     - 2.66
     - 2.83
     - 2.63
     - 2.62
     - 2.41
     - uvlo
   * - Falling, HO off with HIN high (V)
     - 2.49
     - 2.68
     - 2.45
     - 2.48
     - 2.22
     - uvlo
   * - Hysteresis of the reset itself, smaller core (V)
     - 0.15
     - 0.14
     - 0.20
     - 0.12
     - 0.16
     - reset

Under mismatch at tt (10 samples, reset bench) the release level spans 2.61
to 2.71 V, the trip level 2.41 to 2.49 V and the hysteresis 0.13 to 0.16 V.
A run of 10 samples at each of the five corners, made during design and not
in CI, reached a release level of 2.89 V and a trip level of 2.13 V, so the
lockout can release only 80 mV below the lowest floating supply.

The uvlo bench ramps VB - VS from the corner's supply down to 1.6 V in 8 us
and back up in 8 us. HIN is held high through the fall and the start of the
rise, then pulses every 200 ns, so the rising level is read to within one
pulse (about 45 mV). The reset bench reads both cores' reset levels on 10 us
ramps. The startup bench steps the source of each driver supply to 0.3, 1
and 2 V for 200 ns, with either input held high. Through the bench's 1 Ohm
and 100 nF, VB - VS reaches about 0.55, 1.19 and 2.11 V, and HO and LO come
back low at every corner.

Input interlock
---------------

When HIN and LIN are both high, HO and LO are both held low, and each output
follows its own input again once the other input falls. The interlock sits
in the logic ahead of the delay lines and adds one NOR gate to each path,
the same gate on both sides, so the trimmed skew is kept. In test mode it is
off, because TPULSE drives both paths at once. The interlock bench drives
overlapping inputs in both orders, both together, and a HIN pulse inside a
LIN pulse: it found 0 wrong output states and
0 ns with HO and LO both high at every corner.

The interlock is no dead-time generator. When one input falls while the
other is high, one output turns off as the other turns on, within the
trimmed skew, so the two gate edges overlap in the buffers. Leave dead time
between the inputs as you would without the interlock.

Characteristics
---------------

The corners are tt (1.8 V, 3.3 V, 27 C), ss_cold and ss_hot (1.62 V, 2.97 V,
-40 C and 125 C, resistors and capacitors high), ff_cold and ff_hot (1.98 V,
3.63 V, -40 C and 125 C, resistors and capacitors low). Skew figures are the
worst of 10 fixed-seed mismatch samples at each corner, but for the skew
drift, which is the worst of 10 samples at tt and has no samples at ss_cold
and ff_hot (CI run of commit abc92da). The skew after the
search is the difference of the HIN to HO and LIN to LO delays, each taken
from its own input pin, with LIN pulsed 12 ns after HIN, because the
interlock holds both outputs low while both inputs are high. The untrimmed
skew comes from the first TPULSE in test mode, where one edge drives both
paths.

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
     - 3.83
     - 4.65
     - 5.30
     - 2.92
     - 3.61
     - 6
     - delay
   * - HIN to HO delay, falling (ns)
     - 3.87
     - 4.93
     - 5.43
     - 2.92
     - 3.54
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
     - 0.058
     - 0.100
     - 0.095
     - 0.065
     - 0.063
     - 0.4
     - skew
   * - Falling skew after the search (ns)
     - 0.044
     - 0.172
     - 0.188
     - 0.055
     - 0.059
     - 0.8
     - skew
   * - Rising skew at code 1000 (ns)
     - 0.055
     - 0.082
     - 0.076
     - 0.037
     - 0.038
     -
     - skew
   * - Falling skew at code 1000 (ns)
     - 0.040
     - 0.068
     - 0.063
     - 0.028
     - 0.038
     -
     - skew
   * - Skew drift from -40 C to 125 C, search at 27 C (ns)
     - 0.011
     - 0.019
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
   * - Shortest input pulse passed, with every longer one (ns)
     - 0.95
     - 0.98
     - 1.05
     - 0.80
     - 0.88
     - 10
     - minpulse
   * - Outputs left high after a short pulse (printed)
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     - minpulse
   * - Shortest pulse at either core's input (ns)
     - 1.59
     - 1.76
     - 1.71
     - 1.03
     - 1.13
     - 1.2 (tt, ss), 0.7 (ff), least
     - corepulse
   * - HO errors after a 30 % switch-node ring, 10 and 20 V/ns (printed)
     - 4, 4
     - 4, 2
     - 0, 0
     - 1, 1
     - 2, 2
     - 0, not yet met
     - ring
   * - Model delay error (%)
     - 0.09
     - 0.16
     - 0.11
     - 0.15
     - 0.11
     - 10 at tt
     - model
   * - Smallest mirror pulse swing (% of the driver supply)
     - 85.9
     - 92.9
     - 90.1
     - 81.6
     - 78.7
     - 70 (least)
     - pulse
   * - Errors under complementary switching
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - function
   * - Start-up and supply-dip errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - startup

At tt the supplies draw 101.2 uA in all at 2 MHz with VS held and test mode
off (VDD 7.9 uA, VCC 47.2 uA, VB 46.2 uA, limit 200 uA, bench supply), and
the operation bench (power-up, switching with VS following, the search and
switching with the fused code) has no error. The 570 kOhm load resistor of
each core's lockout draws about 6 uA of that from its driver supply, an
estimate from its value that no bench measures apart. With VDD at 1.62 V
and the driver supplies at 2.97 V, the ff corners give delays of 3.59 and
4.28 ns rising and 3.72 and 4.30 ns falling (ff_cold, ff_hot) and mirror
pulses of at least 73.9 % (bench delay and pulse).

The trim step is 89 ps at tt, from -754 ps of skew at code 0 to +579 ps at
code 15 in the search bench.

.. image:: plots/skew_vs_code.png

.. image:: plots/delay_corners.png

.. image:: plots/function_tt.png

The plots are drawn by ``make plots`` (``doc/plots/plots.tcl``), which runs
the search and function benches at tt and the delay bench at every corner.
The plots shown were drawn from the first schematic, before the blocks were
drawn and before the interlock and the minimum-width stage were added, and
have not been redrawn since (gnuplot is not on the CI machine), so their
delays are shorter than the table's and their trim step smaller.

Device stress
-------------

Each side couples through two capacitors in series, so one capacitor holds
about half of the voltage from the top plate (near VS) to a bottom plate
(0 V or VDD). The middle plate between them has no DC path. In silicon, the
equal leakage of the two equal capacitors holds it at the same split, and the
dwell bench shows that its voltage comes out of 100 us at VS = 5 V where it
went in. The plates are driven through thick-oxide cascodes, so the switch-
node current pushes only thick-oxide devices past the rails, and the drains of
the 1.8 V drivers stay one thick-oxide threshold inside VDD.

.. list-table::
   :header-rows: 1

   * - Stress
     - Worst
     - Corner and bench
     - Range
   * - Across one coupling capacitor
     - 3.03 V
     - ss_cold, dwell (3.02 V in cmti, delay and function)
     - 0 to 5.0 V (SkyWater PDK documentation, device details, MiM
       capacitor)
   * - Drain to source of a 1.8 V plate driver
     - 1.72 V
     - ff_hot, function (1.72 V in cmti and delay)
     - 0 to 1.95 V in the same documentation, 1.98 V with VDD at its top
   * - Drift of a middle plate over 100 us at VS = 5 V
     - 2.5 mV
     - ss_hot, dwell
     - 0.05 V (project row)

The phase detector's inputs sit behind series 5 V clamps with their gates at
VCC, sized for HO at up to 8.63 V above VSS. A block-level run during design
showed at most 5.0 V gate to drain on them, but no bench of the project
covers HO at that level yet. The deep n-well junctions see up to 8.63 V
against the 16.95 V breakdown of the kit's junction model.

Layout
------

Every analog block is drawn by a short Magic script in ``layout/`` from the
kit's device generators, and the high-side and low-side copies of each are
one drawn cell, so they match by construction. Each has its own sign-off
configuration in ``signoff/`` with DRC, LVS and one row on the block alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Matching drawn
     - Own row
   * - ls_core
     - 111.9 by 137.4
     - 15,373
     - capacitors, mirror halves and decoders mirrored about one axis,
       equal plate routes
     - core_cmti
   * - dline
     - 45.4 by 32.2
     - 1,460
     - fifteen unit capacitors in one row with dummies, bits in
       common-centroid order
     - dline_step
   * - tbuf
     - 33.2 by 16.5
     - 550
     - stages in signal order in its own deep n-well
     - tbuf_delay
   * - phdet
     - 71.7 by 21.7
     - 1,557
     - high-side and low-side halves mirrored about one axis
     - phdet_offset

The top level takes the area and edge of the core's floating deep n-well
(8,283 um2, 371 um) from the layout build for the junction to
the substrate, and the p-well inside it as nine tenths of that area. The
bottom plates' capacitance to the substrate comes with the extracted core,
and the buffer's deep n-well capacitance with the extracted buffer. The top
level is not drawn, and its HO, LO and TPULSE routes carry estimated loads
(15 fF, 15 fF and 5 fF).

.. image:: ls_core_layout.png

.. image:: dline_layout.png

.. image:: tbuf_layout.png

.. image:: phdet_layout.png

Known limits
------------

- An input edge that reaches the high-side core while the switch node is
  still slewing from the previous edge is lost, and HO keeps the old state
  until the next HIN edge. In a half bridge the switch node moves right
  after HO does, so a HIN pulse or gap of a few nanoseconds can leave HO
  high after HIN has fallen, or low after it has risen. The follow bench
  drives pulses and gaps of 0.5 to 10 ns with the switch node following the
  outputs at 10 V/ns, and its errors are printed at tt (3 errors).
  In runs made during design with the full 0.25 ns ladder (tt and ss_hot at
  10 V/ns), HIN pulses of 1.25 to 3.25 ns and gaps of 2.25 to 4.0 ns failed,
  and none of 4.25 ns or longer did, so keep HIN pulses and gaps at 5 ns or
  longer. LO sits on a
  fixed supply and follows every pulse that its delay line passes.
- A ring of the switch node after a ramp reverses the coupling current while
  the ramp's pulses are still decaying, and a 30 % ring can set HO from low
  (4 errors at tt, and up to 4 at the other corners except ss_hot, bench
  ring). A 20 % ring held at tt in a run made during
  design (``signoff sim signoff/vioshift.toml ring --corner tt --at ring=0.2``).
  The next core in ``circuits/next`` removes both limits on its schematic
  (see *Output state after switch-node events*).
- The lockout levels follow the NMOS threshold and the poly resistor. At
  crossings of the ranges beyond the five corners (sf at 125 C, and ff at
  125 C with high resistors) the reset tripped at 2.16 V or lower (1.98 V at
  worst) and a 200 ns dip to 2 V left HO or LO set there. Those crossings
  were run (``make crossings``) before the lockout had its hysteresis, which
  lowers the falling level by about 0.15 V, so they are worse now.
- Each path holds every level for at least the delay of two kit delay cells
  after its delay line (the shortest pulse at the core input is given in the
  characteristics, bench corepulse), so an input pulse just long enough to
  pass the delay line reaches HO or LO stretched to that width, a shorter
  one is swallowed, and an edge that follows a shorter gap comes that much
  later. Leave a dead time
  between the inputs longer than this hold, and expect the delay figures
  only for edges at least 2 ns apart. Without that stage, a pulse of about
  the core's recovery time set the latch and lost its reset (see the design
  failures).
- The minimum-width stage has a metastable point of its own loop. An input
  pulse within about 10 fs of the width that just flips it can leave the
  stage between the rails for up to about 1 ns and pass the core a pulse of
  about 0.17 ns, which the core may not reset. No bench finds so narrow a
  window, and no stage with a receiver above that point is built yet.
- The rising and falling skews of one path pair can differ in sign, because
  the sense inverter of the delay line has its own threshold mismatch, so the
  code found for the rising edge does not trim the falling edge.
