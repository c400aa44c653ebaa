Design review findings
======================

The plan of meinpathfilter was reviewed in two rounds before and during the
first transistor cut. The table gives each finding, the fix that the design
carries, and the bench or run that covers it. Every bench named here is a
signoff bench of ``signoff/meinpathfilter.toml`` and runs at every corner of
the specification unless its row names fewer.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 5 nH coil with 200 pF of baseband capacitance leaves both upper
       rejection rows at 15 to 17 dB, because the bank's reactance above fc
       partly resonates with the coil.
     - The coil and the baseband capacitance were swept on transistors with
       ``make sweep`` (``doc/sweep.csv``, made before the drivers' last
       stage became a high-threshold device) at tt, ss_hot and ff_hot. The
       first cut takes 25 nH and 251 pF, the point with the most rejection
       at 100 MHz whose loss at 320 MHz stays below 4 dB at ff_hot. The
       lower rejection row at 100 MHz still misses at ss_hot and is listed
       in ``signoff/pending``. The shunt node capacitor was dropped (see
       R11).
     - f100 and f320 at every corner, ``make sweep``
   * - R2
     - serious
     - Gates crossing at VDD/2 overlap above the switch threshold, and a wide
       dead time costs rejection.
     - The gap is judged at 0.75 V at the switch gates and must lie between
       0 and 25 ps.
     - clkgen (rows gate_gap_min and gate_gap_max). The gap holds at tt but
       not at ff_hot and the slow corners, and the 20-sample mismatch row is
       not built yet. Both are listed in ``signoff/pending``.
   * - R3
     - serious
     - The planned driver could not meet edges, leakage and power together.
     - Gate fall at most 80 ps and rise at most 150 ps at ss. The pd bench
       showed the standard-threshold last stage leaking 15 µA at ff_hot, so
       the last-stage pfet is a 64 µm high-threshold device.
     - clkgen (rows gate_rise and gate_fall, and drv_power_mw, which holds
       the switch-gate charge as well as the drivers' own and is judged
       against the 3.8 mW of both budgets), f320 power_mw, pd
   * - R4
     - serious
     - A late Q-bar from a TSPC flop makes unequal phase widths, with overlap
       on two transitions.
     - The divider is a ring of four inverting flops, so each of the four
       decoded outputs comes from its own flop with the same load, and the
       bench prints every width and gap.
     - clkgen (width1_ps to width4_ps, width_spread_ps)
   * - R5
     - serious
     - Dynamic nodes of the divider float in power-down and can open a
       decoder or draw tens of microamperes.
     - Every dynamic node is forced to a rail while the raw ``run`` is low,
       and the decoders are gated by the raw and the retimed ``run``.
     - pd (rows pd_current and pd_nodes, the worst clkgen node), with CLK4X
       stopped high and stopped low, and leak (row pd_leak_budget, unmet
       and listed in ``signoff/pending``)
   * - R6
     - serious
     - A host that stops CLK40 right after EN falls leaves the macro running.
     - EN low or RST_N low clears ``run`` and READY asynchronously, and
       ``pch`` rises after a fixed delay.
     - pd (both clocks stopped after EN falls), the Icarus sequencer test in
       ``make test``; the Verilator sequencer bench is not built yet
   * - R7
     - serious
     - An inverting driver turns slow decoder rises into slow gate falls and
       widens every pulse into overlap.
     - The driver has two stages and is non-inverting, with late rise and
       early fall at the switch gate.
     - clkgen
   * - R8
     - minor
     - READY counted from EN alone rises before a late CLK4X has started the
       banks.
     - ``clkgen`` raises ``running`` after a whole divider cycle, and READY
       is counted from it.
     - wake, the clkgen late-clock run, the Icarus sequencer test
   * - R9
     - minor
     - A three-tone 434 MHz window costs 2.7 times the run budget.
     - f434 measures the centre tone alone over whole periods of fc.
     - f434 run cost
   * - R10
     - minor
     - A baseband capacitor fault planted in one bank can escape the
       bandwidth rows.
     - The fault is to be planted in the shared ``bbcap`` cell.
     - not built yet, because its row needs the model bench; listed in
       ``signoff/pending``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - serious
     - The shunt node capacitor is switched hard by the banks, and its
       charge loss costs insertion loss at 320 MHz without raising
       rejection.
     - The node capacitor is removed, and only the DC blocks remain in
       ``dcblk``.
     - f320, and the Cnode columns of ``make sweep``
   * - R12
     - serious
     - Wire resistance between the RF nodes, the switches and the baseband
       capacitors was left out.
     - The top level carries kit metal resistors for each route, sized from
       the floorplan.
     - every whole-macro bench
   * - R13
     - serious
     - A dynamic flop that retimes ``run`` or holds ``running`` loses its
       state when CLK4X stops, and a divider that only leaves reset on a
       retimed edge can start in a wrong phase.
     - ``run`` is retimed by two static flops built from set-only latches with
       keepers, and ``running`` is a static latch. The divider's clock and
       outputs are held in a static reset until the second flop is set, and
       phase 4, which the reset state decodes, has its own gate that opens
       only after the ring has stepped twice.
     - clkgen (first_phase with ``run`` at eight offsets across a CLK4X
       period and with CLK4X starting 20 us late), pd
