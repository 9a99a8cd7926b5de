Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each
finding below was shown with a failing case, and the plan was corrected. No
limit of the specification was eased. The second table holds the cases of a
later review of the plan and the specification, each checked here by the
shortest simulation that shows it. The third holds the faults of the first
schematic and of its crossed corners, and the fourth the review of the plan
changes that fixed them, made by reading and hand calculation before the core
was drawn. The last holds the review of the under-voltage lockout, the input
interlock and the minimum-width stage, made by reading and by small
simulations of the kit's cells before the lockout was drawn.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One input mux fed both delay lines, so in normal mode LO copied HO and
       both switches of the half bridge were on for the whole high time.
     - high
     - LIN has its own selection cell, and TPULSE reaches both paths only in
       test mode.
     - ``function`` and ``operation`` drive HIN and LIN complementary with
       dead time and count an overlap of HO and LO as an error.
   * - R2
     - The trial code changed on the TCK edge that launched the next pulse, so
       at ss_hot the delay line was timed while its code moved and the search
       could land 2 LSB off.
     - high
     - Six TCK cycles a decision. The code settles 20 ns before each rising
       TPULSE, and the same wait follows the entry into test mode.
     - ``search`` at every corner. The logic testbench checks that the code
       never changes within two cycles of a rising TPULSE.
   * - R3
     - HO high, VS rises (PA and PB fire), HIN falls 10 ns later and VS falls.
       NA and NB fire while the PB tail is still past its trip point, so NA
       with PB sets HO again.
     - medium
     - Every pulse output recovers past its NAND's trip point within 2 ns at
       ss_cold and ff_hot.
     - ``cmti`` with 2 ns and 20 ns dwells at 5 V in both states, and
       ``function`` with on and off times down to 10 ns and VS following.
   * - R4
     - Trim step, range and detector offset contradicted each other. A 50 ps
       step with a 30 ps offset ended the search at code 6 where 8 was best.
     - medium
     - Step from a poly-resistor current, under 2 to 1 over corners, between
       2.5 times the offset and 0.25 ns. Codes 0000 and 1111 bracket every
       untrimmed sample with two steps to spare. Offset under 20 ps.
     - ``skew`` with 10 mismatch samples at every corner, and ``search``,
       which prints the skew at all 16 codes.
   * - R5
     - sky130_fd_sc_hd__mux2_1 falls in about 0.75 ns at ss_n40C_1v60, 2.5
       times its share of the delay budget.
     - medium
     - Input selection by mux2i_1 and inv_2, and the budget is totalled for
       each edge.
     - ``delay`` (tpd_fall_ns) at ss_cold and ss_hot.
   * - R6
     - The benches alone added up to 250 CPU minutes, over the 30-minute aim
       on 8 cores.
     - medium
     - Shorter skew and drift runs, decks that end after the last measured
       edge, the untrimmed skew taken from the first search trial, faults on
       rows without samples.
     - The CPU time of each bench and the CI wall time in the README.
   * - R7
     - The common-mode current was given at the nominal capacitor. At ss the
       capacitor is 117 fF, so 1.17 mA at 10 V/ns and 2.34 mA at 20 V/ns.
     - low
     - Mirror inputs and the stack sized for 1.2 mA (2.4 mA for the stretch
       row) at ss_cold.
     - ``cmti`` and ``cmti_20`` at ss_cold.
   * - R8
     - The coupling capacitor voltage was overstated. The top plates sit near
       VS, so a capacitor holds about 7 V, not 8.63 V.
     - low
     - Plan corrected, and the datasheet gives the kit's rating beside it.
       The cmti bench measures up to 5.85 V at ss_cold against the 0 to 5 V
       range of the kit's MIM model, which stays open.
     - The stretch row cap_voltage of the cmti bench, and the device stress
       table of the datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up row held its inputs constant and counted only outputs that
       were not low, so a part whose bias or reset never came up after a real
       supply ramp at a slow corner reported zero errors. The other decks
       start from the operating point, which can find the healthy state that
       the ramp never reaches.
     - high
     - After every supply ramp the startup bench drives a full pulse on HIN
       and then on LIN, and a missed edge is an error. The mirror bias comes
       from a poly resistor and has no zero-current state. The run showed
       that the bias takes about 1 us to settle, so the datasheet sets a
       start-up time of 2 us, which the startup and operation benches keep.
       Decks that start powered begin from the latch state that the reset
       leaves, set by ``.ic``.
     - ``startup`` at every corner, and ``operation`` at tt, which powers up
       before it switches.
   * - S2
     - An RC power-on reset of 10 us resets the latch on a 10 us ramp but not
       on a 1 ms one, where the latch settles by mismatch and HO can come up
       high.
     - medium
     - The reset senses the floating supply's level and holds the latch until
       its gates work, whatever the ramp rate. In block-level runs during
       design it released between 1.5 and 2.5 V over the corners.
     - ``startup`` with a 1 ms ramp and both latches offset towards set by
       5 fF, at every corner.
   * - S3
     - Found while running S1. The supplies fall to about 0.3 V and ramp
       again within 200 ns with the inputs held high. At ff_hot the latch of
       the high side came up set, because the reset's detector node sat on a
       capacitor and still read a good supply after the dip. HO high while
       LO is on is shoot-through of the bridge.
     - high
     - The reset is a level detector with no memory of the supply (see C4).
     - ``startup`` with the supply source dipped to 0.3, 1 and 2 V for
       200 ns, each with HIN and with LIN held high, at every corner.

Faults of the first schematic
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 125 C, VDD 1.62 V and driver supplies 2.97 V, resistors and
       capacitors low, a 10 ns pulse set HO and LO but reset neither, so both
       switches of the bridge stayed on. PA peaked at about 1.1 V against a
       reset trip of about 1.1 V. The same crossing failed at -40 C.
     - high
     - The mirror outputs copy their diodes 1:1 at the diode's length. At
       that crossing every pulse swings over 92 % of the driver supply on the
       schematic and over 73 % on the drawn core, against decoder trips below
       60 %.
     - ``pulse_10ns_ff_low_supply``, ``pulse_swing_ff_low_supply``,
       ``delay_rise_ff_low_supply``, ``delay_fall_ff_low_supply`` and
       ``cmti_ff_low_supply`` at ff_cold and ff_hot with both supplies low,
       and ``pulse_swing`` at every corner.
   * - C2
     - One coupling capacitor held up to 5.85 V (ss_cold, 10 V/ns), over the
       0 to 5.0 V of the MiM capacitor in the SkyWater PDK documentation
       (device details).
     - medium
     - A series pair of 10 um by 10 um capacitors on each side. Each holds
       half the swing.
     - ``cap_voltage`` (cmti at 10 and 20 V/ns), ``cap_voltage_delay``,
       ``cap_voltage_function`` and ``cap_voltage_dwell`` at every corner.
   * - C3
     - The 1.8 V plate drivers reached 2.05 V at ff at 10 V/ns, 2.33 V at
       50 V/ns, over the 1.95 V VDS of the 1.8 V FETs in the same
       documentation.
     - medium
     - Thick-oxide cascodes between each plate and its 1.8 V drivers.
     - ``plate_driver_voltage`` (cmti at 10 and 20 V/ns),
       ``plate_driver_voltage_delay`` and ``plate_driver_voltage_function``
       at every corner.
   * - C4
     - S3, and a dip to 2 V: the first fix (a resistor that empties the
       detector node) reset after dips to 0.3 and 1 V, but its release level
       ran from 2.0 V at ff_hot to 2.78 V at ss_cold, so a dip to 2 V at
       ff_hot kept the latch set.
     - high
     - A divider of two NMOS diodes in the floating p-well drives an NMOS
       sensor against a poly load, sized near the sensor's
       zero-temperature-coefficient current. The diodes are short, so the
       divider follows a falling supply on the drawn core too.
     - ``startup`` with the six dips, and ``reset_release`` (at most 2.85 V)
       and ``reset_trip`` (at least 2.1 V) of the reset bench, at every
       corner.

Crossed corners
~~~~~~~~~~~~~~~

``make crossings`` runs the pulse, delay, cmti, startup and skew benches at
18 crossings of the specification's ranges beyond the five locked corners:
ss at both temperatures with both supplies high, ff at both temperatures with
both supplies low, sf and fs at both temperatures and both supply ends, ss
with low resistors and capacitors and ff with high ones at both
temperatures, and tt with one supply low and the other high. Before the fix
of C1, ff with both supplies low failed the pulse, delay and cmti benches at
both temperatures, which is now kept as rows of the sign-off.

The sweep of the pulse, delay and cmti benches on the schematic of the fixed
core, before the core was drawn, met every row at all 18 crossings. The same
sweep on the drawn core (its own extraction, ``make crossings``) also met
every row: no missed edge, no cmti error at 10 or 20 V/ns, a pulse swing of
at least 73.8 % of the driver supply (ff_hot with both supplies low), a delay
of at most 4.10 ns rising (ss_hot with low resistors and capacitors) and
4.11 ns falling (fs_hot with the low supplies), at most 3.12 V on one
coupling capacitor (fs_cold with the high supplies) and at most 1.74 V on a
1.8 V plate driver (sf_hot with the high supplies, 20 V/ns).

The reset bench and the startup bench with its dips ran at the same 18
crossings on the drawn core. The reset's trip level spans 1.98 V (sf, 125 C,
low supplies, high resistors) to 2.89 V, and its release level 2.03 V to
2.92 V (fs, -40 C, high supplies, low resistors). The startup bench found HO or LO
still set after the 200 ns dip to 2 V at three crossings, where the trip
level is 2.16 V or lower: sf at 125 C with either supply end, and ff at
125 C with high resistors. The threshold of the detector
follows the NMOS threshold and the poly resistor, and its spread over the
crossings fills the whole window from 2.0 V to the lowest driver supply of
2.97 V. This stays open in the pending list as ``reset_level_crossings``
until the detector has a reference that does not follow the threshold. Every
other crossing met the startup bench. The skew bench, without mismatch,
found the search and trimmed the skew to at most 18 ps rising and 17 ps
falling at every crossing (worst at ss, -40 C, low resistors).

Review of the plan changes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The first level detector divided the supply with two PMOS diodes, the
       lower one in an n-well of its own. Inside the deep n-well every n-well
       is FVDD, so that well sits on the substrate, and its capacitance pulls
       the divider node down by about 2.5 V on a rising VS ramp. The reset
       then clears the latch with HO high.
     - high
     - The divider is two NMOS diodes in the floating p-well, so no detector
       node faces the substrate.
     - ``cmti`` with HO high at 10 and 20 V/ns, ``function`` and
       ``core_cmti`` at every corner.
   * - P2
     - Nothing but the two capacitors reaches the middle plate of a pair, so
       the operating point is singular and the simulated stress depends on
       how the simulator settles it.
     - low
     - The benches start each middle plate at half its pair's voltage with
       ``.ic``, which is the split that the equal leakage of two equal
       capacitors holds in silicon.
     - ``dwell`` (100 us at VS = 5 V): ``middle_plate_drift`` and
       ``cap_voltage_dwell`` at every corner.

The same review found sound the capacitor sizes and the middle plate's
parasitic, the cascoded drivers' sag and recovery at 20 V/ns in both plate
states, the recovery of the 1:1 mirror pulses inside 2 ns at ss_cold, the
release level of the detector over the corners and its crossing with the
low resistor corner, and the supply and delay budgets.

Review of the protections
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The first minimum-width stage, a transparent latch closed by an XNOR
       of its output and a delayed copy, passes pulses of 0.20 to 0.36 ns at
       tt (0.53 to 0.73 ns at ss, -40 C) as runts of about the same width,
       because the latch closes only after its own D-to-Q delay and the
       XNOR's. A runt at the core can set the latch without a reset, as the
       short pulse did before.
     - high
     - The latch was dropped. The stage is a majority gate of the input, the
       inverted delayed output and its own output, which holds its state
       through its own feedback and so completes every transition it starts.
     - ``minpulse`` at every corner (``short_pulse_stuck``, pulses in 25 ps
       steps from 1.3 to 0.8 ns), and the planted fault
       ``fault_minimum_width``.
   * - U2
     - The lockout levels have little margin against the project's limits
       once resistor corners and mismatch are added. The reviewer's rebuild
       gave a sigma of about 25 mV on the release level and 9 mV on the
       hysteresis at tt, and low resistors raise the release level by 0.06
       to 0.12 V.
     - medium
     - The five corners already run high resistors at ss and low resistors
       at ff. The levels were centred in the window (release at most
       2.81 V, trip at least 2.22 V, hysteresis at least 0.12 V on the
       drawn core in the CI run). Under mismatch at the five corners (10
       samples each, a run outside CI) the release reached 2.89 V and the
       trip fell to 2.13 V. Mismatch is printed, and the crossed corners stay open
       with the reset levels, because the window from 2.1 V to 2.85 V is
       narrower than the threshold's spread.
     - ``reset`` and ``uvlo`` at every corner; ``reset_release_mismatch``,
       ``reset_trip_mismatch`` and ``uvlo_hysteresis_mismatch`` (printed);
       ``reset_level_crossings`` in the pending list.
   * - U3
     - With HIN and LIN both high, LIN falling turns LO off and HO on within
       the trimmed skew, so the two gate edges overlap in the buffers.
     - low
     - None in the circuit. The interlock behaves as the project asks (each
       output follows its own input again once the other input falls), and
       the datasheet asks for dead time between the inputs.
     - ``interlock`` (overlap of the two outputs above half supply).

   * - M1
     - The majority stage has a balance point of its own loop (0.59 to
       1.11 V over the corners). An input pulse within about 10 fs of the
       width that just flips it leaves the stage's output there for 0.45 ns
       (ff, -40 C) to 0.9 ns (tt), and the stage's delay chain never sees it,
       so the core's input can still see a pulse of about 0.17 ns. Shown at
       the stage with a stand-in load, not at HO.
     - medium
     - None built. The window is a metastability window of about 10 fs in
       input width, so it is stated as a limit in the datasheet. A receiver
       whose threshold sits above the balance point at every corner, so a
       stuck stage reads as low, is the fix to build.
     - Not covered by a bench: a 25 ps ladder can not find a 10 fs window.
   * - M2
     - The operating point of the stage with its input low can sit at the
       balance point (0.82 V at ff, -40 C), from which it resolves in the
       first nanosecond and can send a spurious edge to the core.
     - low
     - Every deck starts the stage's output and its delay chain low with
       ``.ic``.
     - Every transistor bench, through the common rig.
   * - M3
     - The stage holds every level for at least its chain's delay (0.66 ns
       at ff, -40 C to 1.9 ns at ss), so a short pulse keeps HO on longer
       than the input asked, and an edge after a gap shorter than that comes
       late. The interlock does not see this.
     - low
     - The datasheet states the minimum output pulse and gap and asks for a
       dead time between the inputs longer than the stage's hold.
     - ``minpulse`` (shortest pulse passed at every corner); the model's
       ``min_width_ns``.
   * - M4
     - The evidence offered with the change called inputs under 1.0 ns at tt
       swallowed by the delay line, while a 0.35 ns pulse from the line
       would flip the stage.
     - low
     - The ladder's pass and stuck figures are taken at HO and LO, and the
       CI figures come from the final stage (maj3_2) on the redrawn delay
       line, which passes a narrower pulse than the first drawing did.
     - ``minpulse`` at every corner.

The same review found sound the interlock with both inputs rising together
(each NOR2 output stays below 0.9 V at tt and crosses half supply for 58 ps
at ss, 125 C), the delay budget with the added cells, and the lockout's
supply current. It did not check the drawn blocks, the lockout's nodes under
switch-node slews, or start-up with fast ramps, which the cmti, function and
startup benches cover on the drawn core. Findings U1 to U3 come from a review
of the lockout, the interlock and a first minimum-width stage (a latch), and
M1 to M4 from a second review of the majority stage that replaced it. The
second review found sound the stage at power-up with VDD ramps of 1 ns to
10 us, the delay it adds (0.31 ns rising and 0.49 ns falling at ss, -40 C),
test mode, and both inputs rising together. It did not simulate HO and LO,
mismatch of the stage, switch-node slews or VDD dips.

Review of the drawn design
--------------------------

A later review read the drawn design, its benches and its sign-off set-up,
and runs on clean clones checked each finding. D4, D6 and D7 are closed
here. D1 and D2 have a fix that was reviewed and drawn but is not adopted
yet, because the drawn core misses the delay limit. D3, D5, D8 and D9 (the
lockout's reference, the phase detector's clamp below ground, the middle
plates' DC split and the startup bench's dips) stay open. Every open finding
has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With VS following HO at 10 V/ns, HIN pulses of 2.0 to 2.25 ns (tt),
       2.5 to 3.25 ns (ss_hot) and 1.75 to 2.0 ns (ff_cold) left HO high
       after HIN had fallen, and HIN gaps of 1.25 to 4 ns lost the turn-on,
       because an edge that meets a ramp drives both decoders with one
       mirror polarity.
     - high
     - Open. A core that resends every level once the switch node has
       settled (*Output state after switch-node events*) met the row at tt
       on its schematic, but drawn it takes the delay at ss_hot to 6.30 ns.
     - ``follow_errors``, printed at tt (10 V/ns) until a core meets it.
   * - D2
     - A 0-5 V ramp that rings to 6.5 V and back (30 %, 0.4 ns half period)
       set HO from low at tt, ss_cold and ff_hot, because the ring's reverse
       pulses paired with the ramp's tails.
     - high
     - Open. The resending core blanks its decoders while both mirrors
       carry pulses of one polarity, and until the tails are below the
       decoder trips, which met a 30 % ring at every corner on its schematic.
     - ``ring_errors`` (10 and 20 V/ns) and ``ring_errors_50``, printed at
       every corner until a core meets them.
   * - D4
     - Magic wrote each extracted netlist in another line order on every
       build, and the solver's path followed it, so ``operation`` (tt) and
       ``startup`` (ss_cold) stopped with a time step too small on one build
       of a commit and finished on another.
     - high
     - ``layout/extract.tcl`` writes every extraction in a fixed order
       (terminals of each device in a fixed order, devices sorted and
       numbered afresh); three builds gave identical netlists. The common
       rig feeds HIN, LIN and TEST to their buffers through 1 kOhm, the
       operation bench feeds RST and START the same way, and the startup
       bench has 100 pF on the switch node. The fuse sources and the
       sequencer's bridges still drive gates directly, which stays open.
     - ``make perturb`` (not part of CI); its runs are recorded in the
       design failures.
   * - D6
     - The kit's standard-cell SPICE gives no junction areas, so the logic
       cells in both paths were simulated without diffusion capacitance.
     - medium
     - Every kit cell inside the IP has a ``[[cell]]`` entry with
       ``parasitics = "c"``, in ``signoff/vioshift.toml``,
       ``benches/crossings.toml`` and, for the delay line's driver,
       ``signoff/dline.toml``. The delay at ss_hot rose from 5.13 and
       5.21 ns to 5.30 and 5.44 ns (``signoff sim ... delay --corner
       ss_hot``, before the core change).
     - ``delay``, ``corepulse``, ``minpulse`` and ``skew`` at every corner.
   * - D7
     - ``short_pulse_stuck`` relied on a 25 ps ladder landing in a stuck
       band narrower than 50 ps, so the planted bypass of the minimum-width
       stage failed it at four corners of five, and the fault reran the long
       ladder at five corners.
     - medium
     - A short deck gates the shortest pulse that reaches either core's
       input, which does not depend on the ladder's grid: at least 1.2 ns at
       tt and ss (the core alone sticks up to 0.58 ns) and 0.7 ns at ff
       (0.38 ns). The bypass gives 0.26 to 0.89 ns.
     - ``core_pulse`` and ``core_pulse_ff``; faults
       ``fault_minimum_width`` and ``fault_minimum_width_ff``;
       ``tests/tools/ladder.test``.

Review of the output-state change
---------------------------------

One reviewer read only the specification, the plan and a first version of
*Output state after switch-node events*, which used start-coincidence
one-shots on all four mirror outputs and no blank. Its findings changed the
design before it was drawn. The rows named in the last column gate once the
resending core is adopted, and are printed until then.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The resend's two single plate moves are a reset (or set) split in
       two. With one-shots of up to 0.7 ns at ss_cold and the moves 0.6 ns
       apart, the two pulses overlap and the latch flips while the input is
       steady.
     - high
     - Only plate A's pulses are taken fresh (0.4 to 0.6 ns), plate A moves
       first, and plate B moves 0.6 to 1.4 ns later (at every corner). The
       resend follows plate B's move by 0.85 to 2.2 ns, after its tail.
     - ``follow_errors`` (no output change without an input edge), and the
       schematic runs recorded in the design failures.
   * - V2
     - A ramp followed by a ring fires NA with NB and then PA with PB
       within one one-shot width (0.42 ns at 20 V/ns), so set and reset
       conduct together and mismatch picks the state.
     - high
     - A blank of both decoders on any same-type pair, held until the last
       tails are under the trips, in place of the one-shots on plate B.
     - ``ring_errors`` and ``ring_errors_20``.
   * - V3
     - A timer of gate delays on the logic supply spreads 3 to 1 over the
       corners, so the wait falls inside the ring at ff_cold and past the
       15 ns recovery at ss_cold.
     - high
     - The wait comes from a poly resistor and a gate capacitor sensed near
       half the supply. Schematic runs: T3 of 3.8 ns (ff_cold) to 8.4 ns
       (ss_hot).
     - ``follow_errors`` at every corner.
   * - V4
     - The delay budget counted only the one-shot (0.15 ns), while a
       select gate in the edge path adds about 0.4 ns at ss_hot, which takes
       the delay over 6 ns.
     - medium
     - The selection is merged into the edge driver's first stage (a pass
       gate and a switchable inverter), which adds 0.2 ns at ss_hot on the
       schematic.
     - ``delay_rise`` and ``delay_fall`` on the extracted core.
   * - V5
     - The follow bench's half bridge had no ring, and named one load
       direction.
     - medium
     - The follow bench turns the load current round between its HIN and
       LIN ladders. The ring stays in the ring bench, because a ring in the
       follower would depend on the slew. The ring rows have no mismatch
       samples, which stays open.
     - ``follow_errors``, ``ring_errors``.
   * - V6
     - The follow and ring rows add about 55 CPU minutes at two slews and
       five corners.
     - low
     - The follow bench runs a thinned ladder (0.25 ns steps from 1 to
       4.5 ns, then 5, 6, 8 and 10 ns for HIN; six widths for LIN). CI time
       stays open as ``ci_time``.
     - The README's run-time table.

The same review found sound the common-mode and edge currents, the recovery
sum, that the resend always uses the two outputs that the single moves did
not fire, that a lost edge's own resend comes after the ring that caused the
loss, the supply current, and power-up and the lockout, which the change
leaves as they were.
