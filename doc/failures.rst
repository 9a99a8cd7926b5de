Design failures
===============

Each failure met during design, with its cause and the fix.

Level-shifter core
------------------

Common gate one threshold up
   With the common gate one threshold above FVSS, A and B rested in deep weak
   inversion on about 170 fF and took tens of nanoseconds to settle. An edge
   spent most of its charge crossing the dead band, and the first falling
   edge was missed. A poly resistor now feeds series replicas of the common
   gate and the input diode, which sets a standing current of 1.5 to 2 uA and
   rests A and B at 0.6 to 0.85 V.

Mirror output standing current
   Mirror outputs at L = 0.5 um drew 1.6 times the input standing current
   because of the drain voltage at 3.3 V, 26 uA in all. Outputs at
   L = 0.7 um draw about 0.6 times at rest and still about 0.5 times in a
   pulse.

Oversized mirror inputs
   Inputs sized for 1.2 mA with 40 um common gates put as much capacitance on
   A and B as the coupling capacitor, which halved the signal. Half the width
   still carries 1.2 mA at ss_cold.

Edge driver input load
   A pass gate straight on IN loaded the kit inverter with about 70 fF and
   stretched its edges to 0.5 ns. An input stage now buffers IN.

Bias kicked by the switch node
   During VS ramps the gate capacitance of the common gates pulled the bias
   down by 0.5 V, and the bias also gated the PA and PB keepers, so the PB
   tail lasted 2.4 ns at ss_hot. A 0.6 pF MOS capacitor on the bias and
   keepers gated from the rails brought it to 1.5 ns.

Power-on reset latched early
   A hysteresis device stronger than the 1 uA sink latched the level detector
   high, so the reset released at 0.3 V at the hot corners. The hysteresis was
   removed, and the sensor now sees FVDD less one NMOS threshold, with its
   sink mirrored from the feed current.

Power-on reset released early on fast ramps
   The sensor gate, charged by 0.5 uA, lagged a fast ramp and released the
   reset at 1.69 V instead of 2.04 V at tt. MOS capacitors that hold each
   detector node towards its reset level fixed it.

Outputs missed edges after power-up
   The operation bench switched HIN and LIN 20 ns after the supply ramp. The
   mirror bias takes about 1 us to charge its 0.6 pF hold capacitor from
   1.5 uA, so HO missed a rising edge and LO a falling one. The datasheet now
   sets a start-up time of 2 us before the first input edge, and the startup
   and operation benches keep to it.

HO came up set after a quick restart
   The first startup bench kept the supplies off for only 200 ns between
   cases. With the bench's 100 ns bootstrap time constant they fell only to
   about 0.3 V, and at ff_hot with the inputs held high the high-side latch
   came up set. The detector node of the reset sat on a capacitor to FVSS, so
   after the dip it still read a good supply. A poly resistor that emptied
   that node fixed the dips to 0.3 V and 1 V, but the release level of the
   threshold chain ran from 2.0 V (ff_hot) to 2.78 V (ss_cold), so a dip to
   2 V at ff_hot did not reset. The reset is now a level detector whose
   sensor runs near its zero-temperature-coefficient point, with a release
   level between 2.26 V and 2.73 V over the five corners, and the startup
   bench steps the supply sources to 0.3, 1 and 2 V.

Coupling capacitor voltage
   The top plates rest 0.6 to 0.85 V above VS, so one capacitor held up to
   5.85 V at ss_cold, over the 0 to 5 V range of the kit's MIM model. Each
   side is now a series pair of 10 um by 10 um capacitors, each of which
   holds at most 3.03 V.

Plate drivers above their supply
   The switch-node current through the capacitors pushed the 1.8 V plate
   drivers to 2.05 V at ff_hot. Thick-oxide cascodes now sit between the
   plates and the 1.8 V devices, whose drains stay at most 1.72 V.

Reset lost at ff with the low supplies
   At ff, 125 C, with VDD at 1.62 V and the driver supplies at 2.97 V, PA
   peaked at 1.1 to 1.4 V against the reset decoder's trip, and a 10 ns
   pulse set HO and LO without resetting either. The mirror outputs were
   half the diode's width at a longer length, which cut the pulse current to
   less than half. They now mirror 1:1 at the diode's length, and every pulse
   swings over 92 % of the driver supply at that crossing. The standing
   current of the mirror outputs rose with it, and the supply row went from
   47 uA to about 80 uA.

Weaker decoder pull-ups
   Lengthening the PMOS that PA and PB drive in the decoders to 4 um, so they
   would fight the NMOS stack less, added gate load and cut the PB pulse from
   2.0 V to 1.7 V at tt. The change was dropped.

Divider well on the substrate
   A divider of two PMOS diodes, the lower one in its own n-well, cannot sit
   in the floating deep n-well, where every n-well is FVDD. Outside it, its
   well capacitance to the substrate would pull the divider node down on a
   rising VS ramp and reset the latch with HO high. With both PMOS in the
   FVDD well, the lower one's body effect kept the divider from dividing at
   a low supply, and the reset released at 1.65 V at ff_cold. The divider is
   now two NMOS diodes in the floating p-well, whose body effect errs
   towards reset at a low supply.

Middle plates with no DC path
   The operating point was singular at the middle plates of the coupling
   pairs, and ngspice fell back to a transient operating point. The benches
   now start each middle plate at half its pair's voltage with ``.ic``.

Layout of the core
------------------

Pulses too weak in the first drawing
   The first placement put the tall bias resistor between the rows and ran
   the links to the ends of the block, so the pulse nodes carried 36 to
   62 fF of wire, 10 to 20 times the schematic's estimates, and the output
   never set. The rows now line up on their channel side with the body rails
   there, and every link sits inside its net's span.

Pulse tails too long at ss_hot
   With the latch between the two decoders, PA and PB crossed the whole
   block (23 to 27 fF), their tails outlasted the 2 ns dwell of the cmti
   bench, and set and reset fired together. The decoders now sit side by
   side at the axis with the mirror halves beside them.

Thick-oxide marker and well notches
   Unequal PMOS wells left n-well notches, and separate device cells left
   thick-oxide marker notches under 0.7 um. Each PMOS cluster now has one
   n-well, and the devices are flattened before the GDS is written.

Extracted core too slow to simulate
   The kit's generators draw wide devices as fingers, and Magic's extraction
   for LVS keeps every finger apart, so the core simulated about six times
   slower than its schematic. The project's own extraction folds the fingers
   of each device into one device of the summed width, which keeps the
   mismatch of the whole area, and signoff checks that it matches the
   schematic.

Stale extraction after a layout change
   With Magic's extraction path set to the build folder, ``ext2spice`` found
   no new extraction file and wrote nothing, so the simulated netlist kept
   the old divider lengths. signoff's check of the project's extraction
   against the schematic caught it. The extraction script now runs inside the
   build folder and deletes its old outputs first.

Divider held its charge on the drawn core
   With divider diodes of 0.42 um by 20 um, the divider node of the reset
   kept about 1 V while the supply fell, because its gate capacitance held
   it and the diodes carried only 0.1 uA. The latch then held its state
   through a dip and came up with HO at the rising supply until 1.6 V. Diodes
   of 0.42 um by 2 um carry about 1 uA, and the reset now asserts near 1.9 V
   on the way down.

Delay line
----------

Equal-size switches
   With one transmission gate size for every bit, each gate added its own
   channel and junction capacitance, about 66 ps a bit, so the weights were
   not binary and the 0111 to 1000 step went negative. The switch width now
   scales with the bit, and each bit is built from 2^k unit capacitors.

Standard-threshold switches at ss_cold
   At 1.62 V and -40 C the transmission gates were nearly off around
   mid-rail, steps reached 150 ps and code 1000 took 1.4 ns. The switches and
   the sense inverter are now low-threshold devices.

Floating-well capacitors
   Switching the well of an accumulation capacitor left it floating when the
   bit was off, so the first edge depended on history. The scheme was dropped
   for capacitors with their wells tied.

MIM trim capacitors
   The corners pair high capacitance with high resistance, which would spread
   the step by about 2.2 to 1. MOS capacitors were kept.

Sense threshold drift
   A 2.0 um low-threshold PMOS in the sense inverter put the rising and
   falling steps 22 % apart at ss_hot. At 1.6 um every corner is within 15 %.

Phase detector
--------------

Detector mismatch
   With 1/0.5 thick-oxide input inverters the offset was 25 ps at three
   sigma. 4/1 inverters bring it to 15.6 ps, at the cost of 19 fF on each
   input.

Sequencer and co-simulation
---------------------------

Path of the compiled sequencer
   ngspice lowercases a ``.model`` line and expands no variable in it, so a
   path in ``sim_args`` through ``$ROOT`` opened nothing and the d_cosim got
   no ports. The build writes a model card with a lowercase path, and
   ``sar_cosim.sp`` includes it through ``$ROOT``, which ``.include``
   expands.

Two co-simulations in one deck
   Two d_cosim instances of Icarus in one deck crashed ngspice. A deck holds
   one sequencer.

Search bench waited on an old done
   The logic testbench's wait for done returned at once, because done from
   the previous search was still high. It now waits for done to fall as the
   new search starts, then to rise.

Check raced the TPULSE gate
   The check that TPULSE is low outside test mode ran in the same time step
   as the gate that drops it. It now checks 10 ps after TEST falls.

Model
-----

Transport delays left HO stuck low
   Non-blocking delayed assignments let a rise scheduled earlier land after a
   fall scheduled later, and a zero-width glitch from stepping VS and VB in
   separate statements then left HO low. Each block now uses an inertial
   continuous assignment, and the power-on reset ignores dips under 1 ns.

Test scratch folder named like a source folder
   The model test made its scratch folder ``model`` in the repository root,
   and its clean-up deleted the model sources. The scratch folder is now
   ``model_test``.

First model fault too weak
   Shrinking the output PMOS of tbuf tenfold only reached 5.59 ns at ss_hot,
   under the 6 ns limit, so it failed no row. The planted fault is a delay-line
   resistor ten times too long, which fails delay_rise at every corner.

NaN read as a number
   Tcl takes ``nan`` for a double, so a broken measure could pass as a figure.
   Every figure the project's scripts read must now be a finite number.

Flow
----

Combinational path from TEST
   Setup missed by 0.83 ns on TEST to TPULSE, because the 2 ns bound on the
   asynchronous inputs also covered this path and the output delay was taken
   from it. The path has its own 4 ns bound.

Kit cells with a contact fault
   Magic's full DRC found 22 licon.8a faults in clkdlybuf4s15_1 cells that
   the port buffering picked. Those cells, and three others with the same
   fault, are kept out of the flow, and the ports are buffered with buf_2.

Hold at the fast corner
   Hold on the removal check of the internal reset was 0.098 ns once the
   routed parasitics were used. A hold margin of 0.15 ns in the flow gives
   0.154 ns.

Make variables leaking into the flow
   Variables given to an enclosing make (such as ``CORNER``) reached the
   flow's own make through MAKEFLAGS. The flow script clears MAKEFLAGS.

Benches
-------

Latch state at the operating point
   Decks that start powered found the latch of either path set or reset by
   mismatch, and a run could even differ from its repeat, so a sample missed
   the first TPULSE. Powered decks now start from the reset state with
   ``.ic``, and the startup and operation benches show the reset itself.

Event-driven tester clock
   A digital TCK into the sequencer's bridge cut a skew run to about 63 s,
   but Icarus stopped with a time reversal at ss_cold, because ngspice
   rejected a time step that had already passed a clock event. A sine-wave
   TCK failed the same way. TCK is a pulse source with sharp edges again,
   and it is stopped while the sequencer has nothing to do.

Sequencer reset released before the first clock
   Releasing reset before the first TCK edge left the co-simulated flops
   unknown, and the untrimmed skew read 0.67 ns. Reset is held through the
   first TCK edge.

Drift run stopped with a time step too small
   In the CI run after the core was drawn, the 27 C search of the drift bench
   at ss_cold, sample 8, stopped with a time step too small at 92 ns, so the
   printed skew_drift row had 29 of its 30 values. The same deck, rerun alone
   and eight at once, finished every time with identical figures. The cause
   is not known, and nothing was changed for it.

LO switched on its own at ss_cold
   While the middle plates of the coupling pairs still had no DC path, the
   operating point fell back to a transient one, and in two of the skew
   bench's samples at ss_cold LO rose 2.4 ns after TEST, before any TPULSE.
   With the middle plates started by ``.ic`` the operating point converges,
   and three samples at ss_cold on the drawn core showed no such edge.

Simulation time of the sequencer decks
   A skew run took 80 s, mostly in device evaluation. The tester's fuses moved
   from kit flip-flops to digital models, and the longer decks limit the step
   to 300 ps with a truncation tolerance of 1, which holds delays within 1 ps
   of a 10 ps step. A run now takes about 45 s.

Short input pulse left HO and LO set
   The minimum-pulse bench sends HIN and LIN pulses from 6 ns down to 0.5 ns.
   At tt a 0.8 ns pulse left HO and LO high after the input had fallen, and
   at ss_hot pulses of 1.2 to 1.6 ns did the same. The delay line passes such
   a pulse shortened to about 0.35 ns, the mirrors turn its rising edge into
   a set pulse, and the falling edge's reset pulse arrives before the mirrors
   have recovered, so it stays under the reset decoder's trip. Each path now
   holds a minimum width after its delay line (see below), and the row
   short_pulse_stuck holds the stuck outputs at zero.

Minimum-dwell latch between the delay line and the core
   A transparent latch (kit dlxtp_1) between each delay line and its core,
   closed by an XNOR of its output and a copy delayed by two kit delay cells,
   was meant to hold every pulse at the core for at least the chain's delay.
   At tt it removed the stuck outputs, but at ss_hot a 0.7 ns pulse from the
   delay line closed the latch while its output was halfway up, and the
   latch passed a 1.25 V, 0.5 ns runt that set LO without a reset. The latch
   was taken out again. The stage that replaced it is a kit majority gate
   (maj3_2) of the line's output, its own output, and that output delayed by
   two kit delay cells and inverted. With its own output as one input it is a
   bistable loop whenever the other two disagree, so it completes every edge
   that it starts and holds each level for the chain's delay.

Lockout hysteresis against the 2 V dip
   The first hysteresis of the lockout (a second sensor of half the first's
   strength) lowered the falling level at ff_hot to 2.15 V. In the startup
   bench the bootstrap capacitor holds VB - VS at 2.13 V at the bottom of
   the 200 ns dip to 2 V, so the lockout did not trip there and HO stayed
   set. The sensor was lengthened to 1.21 um, which raises both levels by
   about 30 mV, and the second sensor to 3.6 um, which narrows the
   hysteresis to 0.12 to 0.20 V. The falling level at ff_hot is now 2.22 V,
   where the dip trips it, and the release level at ss_cold 2.81 V.

Skew benches against the interlock
   The skew, search and drift benches switched HIN and LIN together outside
   test mode, so once the interlock was in, both outputs stayed low and the
   skew rows found no edges. The benches now pulse LIN 8 to 12 ns after HIN
   and take the skew as the difference of the two paths' delays from their
   input pins.

Planted delay-line fault on a drawn line
   The planted long resistor patched only the delay line's schematic. Once
   the line was drawn, signoff found the extraction no longer matching the
   patched schematic and the fault's row gave no value, so the fault check
   failed. The patch now draws the long resistor in the layout as well, and
   the fault rebuilds the layout.

Benches stopped with a time step too small
   In one CI run the operation bench at tt stopped at 2.131 us on node
   vstart#branch, and the startup bench at ss_cold stopped at 1.05 ms on
   node vvs#branch. Each stopped again in the same clone and finished in
   another, because Magic wrote the extracted netlists in a new order on
   every build. The extraction now sorts them, which makes a build
   repeatable but gives no margin.

   Both nodes are the current of the first independent source in ngspice's
   node list, and ngspice converges a source current to within 1 pA plus
   0.1 % of its value. START came from an ideal source on a bare buffer
   input, so its current was only that gate's capacitive current, which on a
   short step follows every Newton update of the buffer's inner nodes. VS was
   held through 1 Ohm, so the VS source's current followed every microvolt of
   VS. At a fast edge elsewhere (the low-side plate driver about 1 ns after
   LIN rose at 2130 ns, and HIN falling after the first 0.3 V dip) these
   checks failed again and again, and the step was cut by orders of
   magnitude. The matrix order decided whether it recovered. The tt run that
   finished had cut its step to 5 fs at 2131.175 ns.

   The deck was run to 2134 ns with 31 device orders of the drawn cells, and
   the step fell below 0.1 ps in 5 of them. With 1 kOhm of source resistance
   at every ideal source and bridge output that drives a gate, it fell below
   0.1 ps in none of 10 orders, the same 5 among them. Raising the absolute
   current tolerance to 1 nA did the same and was only a diagnostic.

   The rig now feeds HIN, LIN and TEST to their buffers through 1 kOhm, the
   operation bench feeds RST and START the same way, and the startup bench
   has 100 pF on the switch node, the power stage's own capacitance. The
   fuses' forced-code sources and outputs and the sequencer's output bridges
   still drive gates directly. With only the new resistors, 2 of 11 orders
   still fell below 0.1 ps, and during the search the operation bench still
   takes steps down to 4.8 fs (method=gear). Those sources need the same
   resistance.

   ``make perturb`` then ran each bench with another netlist order, one input
   edge moved by 1 ps, reltol at 2e-3 and at 5e-4, method=gear, and the step
   limit halved. A run counts as the same when it finishes, prints every
   figure, keeps every row's verdict and moves no figure by more than 1 %
   plus 0.005.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corners
        - Runs
        - Same verdict
        - Smallest step
      * - operation
        - tt
        - 6
        - 6
        - 4.8 fs
      * - startup
        - tt, ss_cold
        - 12
        - 12
        - 2.4 ps
      * - delay
        - tt, ss_hot
        - 12
        - 11
        - not recorded

   The delay run at tt with reltol 2e-3 moved the plate-driver peak from
   1.501 V to 1.471 V, over the tolerance, and its rows stayed met. The
   delays moved by up to 37 ps. The cmti bench was not run, because one of
   its runs starts three simulations at once. The operation bench at ss_hot
   and the other benches were not run either, and no run reproduced the stop
   with the old benches.

Phase detector bench after the buffer gained a port
   The buffer's drawn cell needs a substrate port, and the phase detector's
   own bench still instanced the buffer with four ports, so its configuration
   stopped in CI with too few parameters. The bench now ties the new port to
   ground, and the Makefile runs every configuration before it fails.

Delay line wiring on node n
   The first drawing of the delay line put about 20 fF of wiring on node n,
   the resistor's far end, because the switch straps ran beside the trim
   nets across the channel. The line's delay at tt rose from 0.26 ns to
   0.49 ns at code 0. The redrawn line puts each PMOS switch beside its NMOS
   in one row with n on its own short track, and n carries 9.6 fF.

CI time
   The attempts so far: the tester clock stops while the sequencer idles,
   the sequencer benches are shorter, the supply and startup benches take
   longer steps, and the core's extraction folds its fingers (all before the
   lockout and interlock). The KLU solver (``.options klu``) made the pulse
   bench at tt about 5 % faster and moved its swing figure in the fourth
   digit, and was not adopted. The locked limits now sample the drift at tt
   only, and print it without samples at ss_cold and ff_hot. In the CI run
   of commit abc92da the skew runs took 89 and the drift runs 30 of the 319
   run-minutes, and the whole run 3,290 s.

Output state
------------

Unless an entry names the drawn core, the runs below were made on the
schematic of the resending core (``circuits/next``), alone, with tbuf and
1 pF, VS following HO at 10 V/ns, and 90 input edges (pulses and gaps of 0.5
to 10 ns), in a short deck written for the purpose and not kept.

Timer never restarted
   A 0.15 ns edge pulse on a 70 fF timer capacitor discharged it only to
   0.8 V at tt, under the sense inverter's trip, so no resend followed. The
   edge pulse is now about 0.3 ns, the discharge devices are 3 um wide and
   the capacitor is 35 fF.

Timer from a transistor current
   A PMOS current source charged the timer, and its current at 1.62 V and
   ss made T1 about 10 ns, so the recovery at ss_hot reached 17 ns from the
   input. A kit poly resistor now charges the capacitor and a balanced
   inverter senses it near half the supply.

Steps that never cleared
   The delay stages for the second step and the resend charged their
   capacitors through a weak PMOS, so at ss_cold they took over 3 ns to
   follow a restart, and the next wait found them still set. Each stage now
   restores through a strong PMOS and delays through a weak NMOS.

Single moves read as a reset
   At ff_hot the two single plate moves came 0.35 ns apart, inside plate A's
   fresh time, so PA and NB decoded a reset with the input high, and HO
   dipped until the resend. The second move now follows the first by 0.6 ns
   (ff_cold) to 1.4 ns (ss_hot).

Resend blanked by a single move's tail
   At ss_cold the resend's PA met the tail of plate B's single move (PB),
   which is a common-mode pair, so the blank stopped the resend and HO stayed
   set after a lost falling edge. The resend now follows plate B's move by
   0.85 ns (ff_cold) to 2.2 ns (ss_hot), after its tail, and T1 was
   shortened to keep the recovery inside 15 ns.

Resend too short to decode
   At ss_cold plate B's side of the resend crossed 0.15 ns after plate A's,
   and NB's inverter added more, so the reset stack conducted for 0.1 ns of
   plate A's 0.4 ns fresh time and did not flip the latch. The fresh time is
   now 0.5 to 0.6 ns.

Charge sharing in a blocked stack
   With the enable at the foot of the set stack, a ring's NA with a PB tail
   turned on the three upper devices and pulled setb from 3.63 V to 2.0 V by
   charge sharing at ff_hot. The enable now sits at the top of each stack.

Selection in the edge path
   A separate selector (two inverters and a pass-gate multiplexer) ahead of
   the edge driver added 0.35 ns at ss_hot. The selection now sits in the
   edge driver's first stage, and the whole change adds 0.2 ns at ss_hot on
   the schematic (4.55 and 4.81 ns against 4.35 and 4.60 ns, delay bench
   with the rest of the path extracted).

Drawn resending core over the delay limit
   The first drawing of the resending core put 7 to 21 fF of wiring on the
   resend's timing nodes, which stretched T1 at tt from 4.2 to 7.4 ns and put
   the resend on the 15 ns ramp of core_cmti (3 errors at tt). The timer and
   step capacitors were resized against the extraction and the timer's edge
   detector balanced for both edges, and core_cmti met at every corner. The
   blank detector and the fresh inverter also doubled the wiring on PA and PB
   (37.7 and 31.5 fF), which took the delay at ss_hot to 6.11 and 6.30 ns. The
   core stays in ``circuits/next`` and ``layout/next`` until its pulse routes
   are shortened, and the product keeps the first core.

Extraction and kit cells
------------------------

Extraction order
   ``ext2spice`` wrote the devices and capacitors of each cell in a different
   order on every build, and with one build ``operation`` (tt) and
   ``startup`` (ss_cold) stopped with a time step too small. The extraction
   script now writes each device's interchangeable terminals in a fixed
   order, sorts the devices and numbers them afresh. Three builds of every
   cell gave identical netlists, while the raw ``ext2spice`` output differed
   each time.

Kit cells without junctions
   The kit's standard-cell SPICE gives its transistors no junction areas. With
   each kit cell simulated from its extracted layout, the delay at ss_hot
   went from 5.13 and 5.21 ns to 5.30 and 5.44 ns (rising and falling, delay
   bench, before the core change).
