Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each
finding below was shown with a failing case, and the plan was corrected. No
limit of the specification was eased. The second table holds the cases of a
later review of the plan and the specification, each checked here by the
shortest simulation that shows it.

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
       the high side came up set, because the reset had not seen a low enough
       supply and the mirror bias still held charge.
     - medium
     - None yet. The datasheet asks for 3 us off before a restart, and the
       startup bench ramps from a discharged supply. A reset that also
       waits for the bias to settle would cover it.
     - Open. No bench covers a restart from a partly discharged supply.
