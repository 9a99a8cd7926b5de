Output state after switch-node events
=====================================

This is the design of the next level-shifter core. Its schematic is in
``circuits/next/`` (the changed ``ls_core``, ``edge_drv`` and ``setreset``,
and the new ``resend``) and its drawing in ``layout/next/ls_core.tcl``. It is
not yet the product: drawn and extracted, it takes the delay at ss_hot over
the 6 ns limit (see Status below), so ``circuits/`` and ``layout/`` still hold
the first core, and the follow and ring rows are printed, not gated.

The level-shifter core sends each input level across the coupling
capacitors as a pair of mirror pulses, and the latch keeps it. A switch-node
ramp drives current of one sign through both capacitors, about 1.0 to 1.2 mA
at 10 V/ns and 2.4 mA at 20 V/ns, against an edge's 0.5 to 0.7 mA, so an edge
that meets a ramp is lost. A ring after the ramp reverses that current while
the first pulses' tails are still up. The core therefore does three things
that the first core did not: it blanks its decoders while the mirrors carry
common-mode pulses, it takes a pulse on plate A only while that pulse is
fresh, and it sends every level a second time once the switch node has
settled. HO and LO then return to their inputs' state after every
switch-node event, and a ring changes no output.

Requirement
-----------

With the switch node following HO and LO through a bench half bridge at 10
and 20 V/ns, at every corner:

* for every input pulse and gap from 0.5 to 10 ns, HO and LO are in their
  inputs' state at most 15 ns after the input's last edge;
* HO and LO are never high together while the inputs keep the least dead time
  that the datasheet states;
* a damped ring of 30 % of the swing after a ramp (0.4 ns half period,
  amplitude halving every half period) changes no output, in either state.

The delay stays at most 6 ns at every corner with the kit's logic cells
extracted, and the supply current under 200 uA.

Decoders
--------

Set is decoded from NA with PB and reset from PA with NB, as before, in
stacks of four: the enable, the A pulse, the B pulse and the A pulse's fresh
signal. The enable is low during the lockout and during a blank.

* Blank. NA with NB, or PA with PB, pulls a node low that a weak device
  recharges in about 1 ns once both pulses have ended. A ramp fires one pair
  at its start, so the decoders are already blocked when a ring fires the
  other pair, and they stay blocked until the last tails are below the
  decoder trips.
* Fresh A pulses. Each A pulse (NA, PA) counts for about 0.4 ns after it
  crosses its trip point. A single pulse on plate A can therefore never pair
  with a B pulse that comes later. The enable sits at the top of each stack,
  so a blocked stack shares no charge with its output.

A genuine edge fires its A and B pulses within about 0.1 ns, well inside
the fresh time. Tails left by a genuine edge can only pair in the direction
of that edge, because they are NA with PB (or PA with NB), so they can only
repeat its level.

Resend
------

A retriggerable timer on the logic supply restarts on every edge of the core
input. A kit poly resistor charges a gate capacitor, and a balanced inverter
senses it near half the supply, so the wait follows neither the supply nor
the transistor corner. After the last edge:

1. At T1 plate A (VR) returns alone to the other level.
2. At T2 plate B (VF) returns alone.
3. At T3 both plates move back together, which sends the last level again.
   The latch ignores a repeated level.

The edge driver does the selection in its first stage: the pass gate that
matches the falling side's inverter opens while plate A returns, and a
small inverter that can be switched off takes over, and the falling side's
inverter has a second device in each stack, so it too can hand over to a
pass gate. The delay of a plain edge grows by about 0.2 ns at ss_hot (4.55
and 4.81 ns against 4.35 and 4.60 ns for the first core, both from the
schematic with the rest of the path extracted).

Timing
------

The three waits must respect two bounds at every corner. T3 must come after
the blank that a lost edge's switch-node event causes has ended, and the
input-to-core delay plus T3 plus the core-to-HO delay must stay under 15 ns.
T2 - T1 must exceed the fresh time of an A pulse, so the two single returns
never pair, and T3 - T2 must exceed the tail of plate B's single pulse, or the
resend's opposite pulse on plate A makes a common-mode pair with it and the
blank stops the resend. The resend timing of the first schematic (kit buffer
input to the plate crossing half the logic supply, rising input):

.. list-table::
   :header-rows: 1

   * - Corner
     - T1 (ns)
     - T2 (ns)
     - T3 (ns)
   * - tt
     - 4.55
     - 5.43
     - 5.86
   * - ss_cold
     - 5.68
     - 6.79
     - 7.33
   * - ss_hot
     - 6.54
     - 7.95
     - 8.70
   * - ff_cold
     - 3.33
     - 3.93
     - 4.19
   * - ff_hot
     - 4.33
     - 5.08
     - 5.50

An edge that arrives between T1 and T3 finds the plates in the other level's
position, so it is sent by the resend that follows it, at most T3 after it.
HO can therefore be wrong for up to the input-to-core delay plus T3 plus the
core-to-HO delay after a short input pulse, so the datasheet states that
figure as the recovery time and the least dead time between the inputs. The
low-side core sits on a fixed supply and loses no edge, but it carries the
same circuit to keep the two paths matched.

Cost
----

Each edge moves each plate three times in place of once, which adds less
than 10 uA at 2 MHz over both cores. The timer draws current only while it
charges.

Checks
------

* The follow bench, with a bench half bridge in which VS follows HO and LO
  at the row's slew, input pulses and gaps from 0.5 to 10 ns, both load
  directions, at 10 and 20 V/ns at every corner.
* The ring bench, with ramps and 30 % rings in both HO states at 10 and
  20 V/ns, and 50 % printed.
* The existing delay, pulse, cmti, function, supply and stress rows.
* Planted faults that slow the resend timer and disable the blank, which the
  follow and ring rows must catch, come with the core.

Status
------

The schematic of the core alone, with tbuf and 1 pF and VS following HO at 10
and 20 V/ns, gave no error over 90 input edges (pulses and gaps of 0.5 to
10 ns) and over the 30 % rings at all five corners; from the core input, HO
was back in its input's state within 5.1 ns (ff_cold) to 10.9 ns (ss_hot). The
whole circuit with this core's schematic flattened in place of the drawn core
gave no error in the follow bench at tt (17.8 minutes) and in the ring bench at
tt. The changes that those runs forced are in the design failures.

The drawn core passes DRC and LVS in its own configuration, and core_cmti has
no error at the five corners. Its wiring slows it:

* The resend's timing nodes carry 7 to 21 fF of wiring, so the timer and step
  capacitors were resized against the extraction. The drawn resend then gives
  T3 of 4.3 ns (ff_cold), 6.1 ns (tt), 8.2 ns (ss_cold) and 9.2 ns (ss_hot)
  after a rising input and up to 9.5 ns after a falling one, from
  ``benches/next/resend_timing.sp`` on the extracted core.
* PA and PB carry 37.7 and 31.5 fF of wiring, against 17.3 and 16.8 fF in the
  first core, because the blank detector and the fresh inverter lengthen
  their routes. At ss_hot the core input to the reset node takes 1.59 ns
  against 1.08 ns, and the delay bench gives 6.11 and 6.30 ns (rising and
  falling) against the 6 ns limit and 5.30 and 5.43 ns for the first core.
  The cmti bench at ss_hot then reports two errors, which are the same late
  HO edges seen by its 6 ns check, not a lost state.

To try it, copy ``circuits/next/*.sp`` (all but ``blocks.sp``) over
``circuits/`` and ``layout/next/ls_core.tcl`` over ``layout/``, and add
``circuits/resend.sp`` to the ``ls_core`` schematic lists of
``signoff/vioshift.toml``, ``signoff/ls_core.toml`` and
``benches/crossings.toml``. ``benches/next/resend_timing.sp`` reads T1 to T3
on the core, for example with a copy of ``signoff/ls_core.toml`` that lists
it as a bench.

Next steps: place the blank detector and the fresh inverter beside the P
mirror outputs so that PA and PB keep the first core's route lengths, take
the P side's fresh signal from the decoder's own stack node, and recheck the
recovery bound at ss_hot on the extraction.
