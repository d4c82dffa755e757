Control logic flow
==================

The control logic (rtl/zebsel_control.sv) is placed and routed with the kit's stock
OpenROAD-flow-scripts flow for ihp-sg13g2, and the routed block is then timed at the
slow and the fast Liberty corner with a 5% derate. The flow runs its own Yosys
synthesis. logic/synth.sh stays the source of the SPICE netlist that the converter
benches simulate.

Running the flow
----------------

Run

.. code-block:: sh

   make flow

or ``bash flow/run_flow.sh`` from the project root. The script empties its work folder,
runs the flow on two cores, adds the Activ and GatPoly fill to the final GDS, runs the
flow's KLayout DRC on it, times the routed block and prints five figures on standard
output. Progress goes to standard error. Everything lands under build/flow, or under
``$SIGNOFF_DIR/flow`` when signoff runs the script as the bench ``flow``:

.. code-block:: sh

   signoff sim signoff/zebsel.toml flow

The script calls ``make -f $FLOW_HOME/Makefile`` from its work folder with
``WORK_HOME`` set to that folder. Nothing is written inside ``$FLOW_HOME``.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - flow/config.mk
     - design configuration for the flow
   * - flow/constraint.sdc
     - clock, port and reset constraints, read by the flow and by the timing script
   * - flow/post_cts.tcl
     - timing repair after the clock tree
   * - flow/make_tracks.tcl, flow/fastroute.tcl
     - routing tracks and global routing layer adjustment
   * - flow/run_flow.sh
     - the bench
   * - flow/report_slack.tcl
     - slack of the routed block at one Liberty corner
   * - flow/fill.json, flow/density_fill.tcl
     - metal fill rules, and the hook that lets the flow's fill cover the whole die
   * - flow/fill_feol.py
     - Activ and GatPoly fill of the final GDS
   * - flow/count_drc.py
     - count of the KLayout DRC markers

The script exits non-zero when a make target fails, when a report is missing or
cannot be read, when the router's report and log disagree, when the fill finds no
room, when the DRC report lacks the density rules, or when a register pin or port
that must be timed has no timed path.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - variable
     - value
   * - ``SYNTH_HDL_FRONTEND``
     - slang
   * - ``CORNERS``
     - slow (sg13g2_stdcell_slow_1p08V_125C.lib) and fast (sg13g2_stdcell_fast_1p32V_m40C.lib)
   * - ``DIE_AREA``, ``CORE_AREA``
     - 110 um square die, 75 um square core
   * - ``PLACE_DENSITY``
     - 0.5
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1, with flow/post_cts.tcl as ``POST_CTS_TCL``
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns each
   * - ``MAKE_TRACKS``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - sg13g2_fill_1 and sg13g2_fill_2, without decap cells
   * - ``USE_FILL``, ``FILL_CONFIG``
     - 1, flow/fill.json
   * - ``PRE_DENSITY_FILL_TCL``
     - flow/density_fill.tcl
   * - ``KLAYOUT_DRC_FILE``
     - the platform's drc/sg13g2_maximal.lydrc

The Liberty files are the kit's own, from
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``. They limit every net to a fanout
of 8, so the clock tree is built with clusters of at most 8 sinks. After the
tree is built, flow/post_cts.tcl reads the SDC again, repairs setup and hold at both
corners and legalises the placement. The SDC path reaches that step as
``ZEBSEL_SDC_FILE``, because the flow unsets ``SDC_FILE`` by then.

Constraints
-----------

The clock is constrained at 3.333 ns (300 MHz), the fastest clock supported. Port
delays count from the mean clock arrival at the registers (``at_mean_arrival``, the
constraint helper that the signoff tool provides, described by ``signoff help timing``),
so the clock tree's insertion delay is not charged to the ports.
The SDC also sets the 5% derate (``set_timing_derate -early 0.95 -late 1.05``), so that
the flow repairs the same timing that is reported.

.. list-table::
   :header-rows: 1

   * - port
     - driver or load
     - constraint
   * - clk
     - sg13g2_buf_4
     - uncertainty 0.1 ns for setup and 0.05 ns for hold
   * - rst_n
     - sg13g2_buf_1
     - at most one period to the reset synchroniser, no hold check
   * - c0 to c2
     - sg13g2_buf_1
     - input delay after the falling edge, 5.5 ns maximum and 1.2 ns minimum, three-cycle path
   * - f0 to f2
     - sg13g2_buf_1
     - input delay after the falling edge, 6.5 ns maximum and 1.8 ns minimum, three-cycle path
   * - sample, cstrobe, fstrobe
     - 180 fF
     - output delay 0.667 ns before both the rising and the falling edge, 0 ns minimum
   * - dout[3:0], drdy
     - 20 fF
     - output delay 1.333 ns (40% of the period), 0 ns minimum

The comparator decisions follow the strobes that rise on the falling edge and reach
the logic through the analog blocks. Their input delays are the window in which they
arrive, counted from that edge, with some margin. The output register takes c at the
end of the A phase that follows the conversion and f at the end of the next B phase,
each 2.5 cycles after the edge that launched its strobe, so the SDC sets a three-cycle
setup check on every path from c and f (``set_multicycle_path -setup 3``) and keeps the
hold check at the edge before the launch (``-hold 2``). The next decisions of a
comparator come three cycles after the last, later than the register edge, so no hold
check is lost. The alternating-input bench of the converter measures the arrivals at
every corner with the 240 MHz clock, and its row decision_arrival_window checks that they lie inside these
windows. The latest of them, 5.89 ns for f and 4.75 ns for c, came at ss_hot, and the
earliest, 2.12 ns for f and 1.53 ns for c, at ff_cold, in sign-off run 15.

Each phase output is checked against both clock edges, so every phase edge must
settle within 1.0 ns of the edge that launches it. The 180 fF load is the 60 fF of
wire, the 41 fF input of the sg13g2_inv_16 that makes the shifter's complement and
about 80 fF of gate on the shifter's 30 um x 0.6 um hv pull-down.

How the figures are measured
----------------------------

flow/report_slack.tcl runs in a fresh OpenROAD session for each corner with only that
corner's Liberty loaded. It reads 6_final.odb, sources the SDC and then reads
6_final.spef. That SPEF is the flow's own OpenRCX extraction with the platform's
rcx_patterns.rules, one nominal RC set that serves both corners. The script then
checks that every register D pin and clear, every output and every input has a timed
path for setup, and the same for hold apart from rst_n and the synchroniser clears
that only rst_n reaches. The D pin of the synchroniser's first stage is held by a tie
cell and is skipped. The figures are the worst setup and hold slack over all timed
paths (``sta::worst_slack``), recovery and removal included. The worst paths are
written to timing_slow.rpt and timing_fast.rpt in the work folder.

``route_violations`` is the sum of three counts:

- the violations that the detailed router left in 5_route_drc.rpt, which must agree
  with the last iteration in 5_2_route.log,
- the antenna net violations of the last check in 5_2_route.log,
- every marker in 6_drc.lyrdb, the platform's sg13g2_maximal KLayout deck run by
  ``make drc`` on the filled GDS.

Unlike the platform's default sg13g2_minimal deck, the maximal deck also checks the
filler rules that the fill must keep. flow/count_drc.py counts every marker and prints
the rules that have markers on standard error. It fails when any of the 15 density
rules is missing from the report, as it would be after a run with the deck's
``densityRules`` switch off.

Density fill
------------

The kit's decks check the density of Activ, GatPoly, Metal1 to Metal5 and both top
metals. The SG13G2 layout rules give each limit as a global density of the chip or as
the coverage of any 800 um x 800 um area of the chip, and the decks can switch these
rules off (``densityRules`` in the KLayout decks, ``--no_density`` in the kit's
run_drc.py). The decks measure the global density over the layout that they are given,
and they clip a window larger than that layout to its extent. On this 110 um block
every window rule therefore measures the whole block, with wider limits than the
global rule. The block is filled so that it meets all of them on its own, and none is
left to the converter's top level.

The flow's own fill (step 6_1_fill) places the metal fill. Without an area,
``density_fill`` fills the core only, which leaves the 17.5 um ring margin, more than
half of the block, empty. flow/density_fill.tcl wraps the command so that it fills the
die up to 1 um from its edge. flow/fill.json keeps the platform's rules for the top
metals and fills Metal1 to Metal5 with squares of 5, 3, 2 and 1 um, 1.0 um apart on
Metal1, whose rails cross the side margins, and 1.5 um apart above it.

Activ and GatPoly need fill of their own. Activ is not a layer of the platform's
technology LEF, and the cells' LEF does not describe their poly, so ``density_fill``
can place neither Activ nor GatPoly fill clear of the cells' devices. The kit's fill
script (libs.tech/klayout/tech/scripts/filler.py) fills only inside a seal ring, so it
adds nothing to a block. flow/fill_feol.py therefore fills the final GDS itself with
tiles of 5 um pitch, each a 4.2 um Activ:filler square crossed by a 1.4 um
GatPoly:filler bar, every other row shifted by half a pitch. It keeps the kit's filler
spacings to the drawn layers and 1 um to the block's edge. The tiles fit only in the
ring margin, so the squares are larger than the kit's 3.4 um to bring Activ above 35%.

The filled block has these densities:

.. list-table::
   :header-rows: 1

   * - layer
     - density of the filled block
     - kit limits, global and 800 um window
   * - Activ
     - 38.5%
     - 35 to 55%, 25 to 65%
   * - GatPoly
     - 20.4%
     - at least 15%
   * - Metal1, Metal2, Metal3
     - 40.8%, 38.5%, 40.5%
     - 35 to 60%, 25 to 75%
   * - Metal4, Metal5
     - 45.9%, 44.3%
     - 35 to 60%, 25 to 75%
   * - TopMetal1, TopMetal2
     - 39.8%, 40.3%
     - 25 to 70%

Note that OpenRCX leaves the fill out of the extraction, so the slack figures do not
include the capacitance that the floating fill adds. The metal fill keeps 1 um from
every wire.

``make drc`` would merge the GDS again and copy it over the filled file, so the script
passes ``-o`` for 6_final.gds and checks that the file is unchanged after the DRC.

The fill comes to within 1 um of the block's edge. When you place the block in the
converter, the converter's shapes beside it must keep the filler spacing of their
layer from that fill, which on the top metals (3 um) means 2 um from the block's edge.

Results
-------

The figures below come from the flow bench of sign-off run 15 (commit 354d4c3), which
took 112 s among the other benches. Every row of the flow is met.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - worst path
   * - setup_slack_slow_ns
     - 0.077
     - phase_c to cstrobe, against the falling edge
   * - hold_slack_slow_ns
     - 0.239
     - reset_meta to reset_sync_n
   * - setup_slack_fast_ns
     - 0.554
     - phase_c to cstrobe, against the falling edge
   * - hold_slack_fast_ns
     - 0.073
     - reset_meta to reset_sync_n
   * - route_violations
     - 0
     -

The paths from the comparator inputs keep more slack: from f1 through two multiplexers
to dout[0] 0.951 ns at the slow and 1.415 ns at the fast corner, and from c1 to the
coarse bits 1.951 and 2.415 ns (``report_checks -from`` on the same 6_final.odb and
6_final.spef with this SDC). The routed block holds 16 flip-flops, 14 logic gates, 16
buffers that the flow added at the ports and for repair, and 8 clock buffers and 2
clock inverters in the tree, 1303 um2 of cells in all (``report_cell_usage`` on the same
6_final.odb).

The densities in the table of the section "Density fill" were measured on an earlier
routed block, before the output register gained three flip-flops, and were not measured
again. The kit's full rule set (libs.tech/klayout/tech/drc/run_drc.py, density
included) was run on that earlier block alone, and found no violation. The
block of run 15 passes the platform's sg13g2_maximal deck with its density rules,
which route_violations counts.
