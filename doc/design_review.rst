Design review findings
======================

The plan of meinpathfilter was reviewed in four rounds: before and during the
first transistor cut, before the core was drawn, and on the drawn core. The
table gives each finding, the fix that the design carries, and the bench,
test or run that covers it. A bench named here is a bench of
``signoff/meinpathfilter.toml`` and runs at every corner of the
specification unless its row names fewer, and swbank_ron and drv_fall are
the benches of ``signoff/swbank.toml`` and ``signoff/drv.toml``. The
sequencer bench seq and the flow bench flow have no corners.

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
       lower rejection row at 100 MHz still missed at ss_hot with that
       point, which R14 fixed. The shunt node capacitor was dropped (see
       R11).
     - f100 and f320 at every corner, ``make sweep``
   * - R2
     - serious
     - Gates crossing at VDD/2 overlap above the switch threshold, and a wide
       dead time costs rejection.
     - The gap is judged at 0.75 V at the switch gates and must lie between
       0 and 25 ps.
     - clkgen (rows gate_gap_min and gate_gap_max), clkgen_mc (rows
       gate_gap_mismatch_min and gate_gap_mismatch_max). gate_gap_max and
       gate_gap_mismatch_max miss at the slow corners and are listed in
       ``signoff/pending``.
   * - R3
     - serious
     - The planned driver could not meet edges, leakage and power together.
     - Gate fall at most 80 ps and rise at most 150 ps at ss. The pd bench
       showed the standard-threshold last stage leaking 15 µA at ff_hot, so
       the last-stage pfet is a 64 µm high-threshold device.
     - clkgen (rows gate_rise and gate_fall, and the printed figures
       clkgen_power_mw and drv_power_mw, the latter with the switch-gate
       charge), f320 (power_320), pd (pd_current), leak (pd_leak_budget),
       drv_fall (gate_fall of one driver)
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
       stopped high and stopped low, and leak (row pd_leak_budget)
   * - R6
     - serious
     - A host that stops CLK40 right after EN falls leaves the macro running.
     - EN low or RST_N low clears ``run`` and READY asynchronously, and
       ``pch`` rises after a fixed delay.
     - pd (both clocks stopped after EN falls), and the sequencer bench seq
       (seq_bench and seq_reset, EN falling while CLK40 is stopped and EN
       raised again before CLK40 returns), which also catches the planted
       early-READY fault
   * - R7
     - serious
     - An inverting driver turns slow decoder rises into slow gate falls and
       widens every pulse into overlap.
     - The driver has two stages and is non-inverting, with late rise and
       early fall at the switch gate.
     - clkgen (gate_rise, gate_fall, gate_gap_min)
   * - R8
     - minor
     - READY counted from EN alone rises before a late CLK4X has started the
       banks.
     - ``clkgen`` raises ``running`` after a whole divider cycle, and READY
       is counted from it.
     - wake (wake_100, and the READY rows ready_settled and ready_time),
       the clkgen late-clock run (divider_start), and the sequencer bench
       seq (running 300 ns to 3 µs late, or never)
   * - R9
     - minor
     - A three-tone 434 MHz window costs 2.7 times the run budget.
     - f434 measures the centre tone alone over whole periods of fc.
     - f434 (il_434) and its ``tran_points`` figure
   * - R10
     - minor
     - A baseband capacitor fault planted in one bank can escape the
       bandwidth rows.
     - The fault is planted in the shared ``bbcap`` cell
       (``tests/faults/bbcap_small.patch``, capacitors ten times too small).
     - the planted fault of ``signoff/meinpathfilter.toml``, which must
       fail bw_100 in the faults check of every sign-off run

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
     - every whole-macro bench (f100, f180, f320, f434, wake, pd, and the
       short runs of agree)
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

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - serious
     - With 200 pF DC blocks rej_100_lo is 16.4 dB at ss_hot, and the first
       sweep moved only the coil and the baseband capacitance. Smaller
       blocks lift it above 20 dB, and rej_100_hi becomes the weakest row.
     - The DC block, the coil and the switch width are swept together
       (``make sweep``, ``doc/sweep.csv``). The design takes 60 pF blocks
       (33 MIM units), a 25.25 nH coil, 240 um switches and 240 pF of
       baseband capacitance.
     - f100 and f320 at every corner, ``make sweep``, ``make crossings``
   * - R15
     - serious
     - The passband peaks 1 to 2 MHz above fc and is only 6 to 7 MHz wide,
       which a centre tone alone does not show.
     - The extracted core is run at fc -/+ 2, 4 and 6 MHz at both centres
       at tt, ss_hot and ss_cold, and the model is compared at the same
       points.
     - ``make offcentre`` (``doc/offcentre.csv``), ``make
       offcentre-model`` (``doc/offcentre_model.csv``)
   * - R16
     - serious
     - A smaller DC block lowers each port's conductance at fc and narrows
       the band, and a sweep without a bandwidth figure would pick the
       smallest block.
     - Every sweep point carries its gains at fc -/+ 4 MHz at ss_hot and
       ss_cold, and the chosen point may not be narrower at ss_hot than the
       first cut.
     - ``make sweep`` (band columns of ``doc/sweep.csv``)
   * - R17
     - serious
     - A phase retimed in a TSPC flop rises two stages after the clock and
       falls one stage after it, so the gap spreads with the corner as the
       decoded first cut did (-11 ps at ff_hot to 56 ps at ss_cold).
     - Each decoded phase is retimed in a static master-slave flop on the
       ring's own CLK4X edge and leaves through two inverters, so both
       edges take the same path. The driver's first stage is balanced and
       only its last stage is skewed. The gap now spreads from 3.75 ps at
       ff_hot to about 42 ps at the slow corners on the extracted core,
       because the driver's high-threshold last stage itself slows more at
       1.62 V than its nfet does (note "Retimed phase outputs of the clock
       generator"). gate_gap_max stays in ``signoff/pending``.
     - clkgen at every corner and at the three crossings, clkgen_mc
   * - R18
     - serious
     - Extraction gives capacitance only, and the via and contact resistance
       of the switches rises 1.9 to 2.6 times at the high resistance corner,
       which neither LVS nor a capacitance extraction sees.
     - ``layout/swbank.py`` counts the cuts and squares that it draws and
       writes them as the kit's resistor models into the generated
       ``ip/swbank_wires.spice``, which the top places between the routes
       and the bank.
     - every whole-macro bench, swbank_ron, ``tests/test_swbank_wires.py``
   * - R19
     - serious
     - CI outgrows 30 minutes on 8 cores, and an extracted switch of
       unmerged fingers multiplies the device count of every whole-macro
       run.
     - Each bench is counted in time points before it lands, and the
       extracted cells are simulated with their parallel fingers merged and
       every capacitor kept (``scripts/merge_fingers.py``).
     - ``tests/test_merge_fingers.py``, the ``tran_points`` figure of every
       bench
   * - R20
     - minor
     - A mismatch row at tt cannot fail, and a fixed 0.75 V threshold misses
       the switch's own turn-on at the slow and fast corners.
     - The mismatch bench judges the smallest gap at ff_hot and the largest
       at ss_cold in 20 samples each, at the turn-on level of a switch found
       in the same deck. In this kit that level is 0.97 to 1.09 V, well above
       0.75 V, so gate_gap_mismatch_max and gate_gap_min cannot both hold at
       ss_cold with edges near their limits (note "Gap at the switch's own
       turn-on level").
     - clkgen_mc (gate_gap_mismatch_min, gate_gap_mismatch_max)
   * - R21
     - minor
     - Timing-driven placement removes buffers, so the delay cells of the
       precharge return can vanish from the routed sequencer.
     - The flow script marks the chain dont_touch and checks the routed
       netlist for it.
     - the flow bench flow (seq_setup, seq_hold and seq_route, and its own
       row seq_delay_chain, which follows the chain from ``run`` to the
       ``pch`` gate in the routed netlist)
   * - R22
     - minor
     - The worst rej_100_hi and il_100 lie at slow transistors with low
       passives, which CI never runs.
     - Each block's shortest bench runs once at three crossings of the
       ranges, and f100 and f320 run there on the extracted core.
     - ``make crossings`` (``doc/crossings.md``)
   * - R23
     - minor
     - The pd bench watched a fixed list of clock generator nodes, so new
       retiming nodes would go unwatched in power-down.
     - The pd bench saves and judges every storage node of the retimed
       clock generator: the ring, the decoders, every master and slave of
       the retimers, both clock gates and every latch.
     - pd (pd_nodes)

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - serious
     - The top level carried no route from each driver to its bank, while
       the gate benches loaded each gate with 25 fF for it. With the route,
       power_320 at tt was 6.12 mW against its 6 mW limit.
     - The top places 25 fF on each gate net (CWG1 to CWG8) until a drawn
       cell holds the route. The bank is redrawn in 32 fingers of 7.5 µm,
       which cuts each gate's bank wiring from 71 to 81 fF to 51 to 58 fF,
       the driver's output wiring drops from 25 fF to 18 fF, and the
       retimer's output pfet is trimmed (note "Power at 320 MHz with the gate
       routes"). power_320 is 5.85 mW at tt with the route.
     - f320 (power_320)
   * - R25
     - serious
     - The band was at the 5 MHz floor at the slow corners. The LPTV model
       gave bw_320 of 4.81 MHz at ss_hot with 132 baseband units and a
       25.25 nH coil, and seven transistor tones agreed with it within
       0.2 dB.
     - The model's band sweep (``make band-sweep``) chose 108 units (196 pF)
       and 28 nH with the 60 pF DC blocks. No point at the drawn switch
       width holds every aim (band 5.5 MHz, rejection 18.5 dB, loss 3.5 dB)
       at once, and a wider switch breaks power_320, so the point trades
       0.03 dB of the loss aim at ff_hot for the band and rejection aims
       (note "Band at 320 MHz under 5 MHz at the slow corners").
     - model (bw_100, bw_320), agree, ``make offcentre`` and
       ``make offcentre-model`` (``doc/offcentre.csv``,
       ``doc/offcentre_model.csv``), f100 and f320 at every corner
   * - R26
     - serious
     - The divider ring only rotated its pattern, so a wrong state after a
       CLK4X pause stayed wrong, and ``running`` stayed high while CLK4X
       was stopped.
     - Flop 1 takes the inverse of q2 instead of q4, which is the same bit
       in every legal state and makes flops 1 and 2 a two-bit Johnson
       counter with no illegal cycle. PH1 and PH3 refresh two weakly held
       nodes, and either one timing out clears ``running``, which sets again
       only on PH4 in the phase-1 state (notes "Clock generator: the ring did
       not recover from a wrong state" and "Clock generator: running clears
       when CLK4X stops").
     - clkgen_recover at every corner (ring forced to 0101, 0000 and 1101,
       400 MHz hold), clkgen_pause at ff_hot (CLK4X stopped 20 µs low and
       high), and the sequencer bench seq for READY's answer to
       ``running`` (READY low by the third CLK40 edge after ``running``
       falls, note "READY stayed high after running fell")
   * - R27
     - minor
     - Every bench ties the macro's VSS to the ideal RF ground, and a series
       inductance in the ground pin moves the upper rejection rows by
       several dB.
     - The bench rig can place a resistance and an inductance in VSS. The
       ground-pin case at ss_hot (0.1 Ω with 0.25 nH and 1 nH) is recorded
       in ``doc/groundpin.csv``. Every case raises rejection or leaves it
       within 0.1 dB, so the figures of the ideal ground stand and the design
       is unchanged.
     - ``make groundpin``
   * - R28
     - minor
     - The gate buses and poly fingers had no resistance in any netlist.
     - ``layout/swbank.py`` writes the gate path of each switch (bus, vias,
       riser, poly contacts and fingers) into the generated wire netlist,
       and every bench reads the gates at the bank's pins behind it. The
       path is 54 Ω at tt and 87 Ω at ss_hot, most of it in the poly
       fingers (note "Gate path of the switch bank").
     - clkgen, swbank_ron (gate path figures), ``tests/test_swbank_wires.py``
   * - R29
     - minor
     - No filter row had been run under mismatch.
     - The weakest filter bench, f100 at ss_hot, runs with 20 mismatch
       samples after each change of the core, outside CI for its cost.
     - ``make filter-mc`` (``doc/filter_mc.csv``)
   * - R30
     - serious
     - The model, agreement and recovery benches threatened the 30-minute
       CI aim.
     - Each new bench is counted in time points before it lands. The model
       bench runs an operating point, a DC sweep, single AC and noise points
       and two short clock transients. The agreement bench sets each run's
       length from the model's settling time and stays under 22,000 points
       per corner. The 20 µs CLK4X pauses run at ff_hot alone.
     - the wall time of ``.ci/run`` and each bench's ``tran_points``
   * - R31
     - minor
     - A first EN 1 µs after VDD rises finds VB near 0 V, so il_320 misses at
       ff_hot.
     - The datasheet asks for EN low during 1 ms after VDD is applied.
     - ``make powerup`` (``doc/powerup.csv``)
