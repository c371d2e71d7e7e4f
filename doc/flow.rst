Logic flow
==========

The controller ``pll_ctrl`` goes through the PDK's stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ``sky130hd``) from its RTL.
``flow/run.sh`` runs the installed flow's Makefile with ``flow/config.mk`` and
``flow/constraint.sdc``, in a work folder outside the source tree
(``build/flow`` by default). The ``flow`` bench, ``model.flow_bench``, runs the
flow from source on every call, then reads the routed design itself: its
timing at each corner, one Liberty at a time, and its power over a locked run.
``make flow`` runs the bench in ``build/flow``. The flow's own ``make lvs`` is
never called, because it fails as installed.

Configuration
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - Yosys reads the SystemVerilog with its built-in ``read_slang``
   * - ``CORNERS``
     - ``slow fast``
     - The flow repairs both corners. Slow is ``ss_100C_1v60`` and fast
       ``ff_n40C_1v95`` of ``sky130_fd_sc_hd``
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired with some margin at both corners
   * - ``LIB_FILES``
     - the slow Liberty
     - Synthesis maps where the setup paths are
   * - ``DONT_USE_CELLS``
     - adds ``maj3``, ``xor3`` and ``xnor3``
     - At slow these take 2.5 to 3 times their typical delay, and abc strings
       carry chains of them
   * - ``ADDER_MAP_FILE``, ``SYNTH_ARGS``
     - empty, ``-noabc``
     - The kit's full adders would make ripple chains, and the early generic
       abc pass would undo the carry lookahead
   * - ``CORE_UTILIZATION``, ``OR_SEED``
     - 40 %, 1
     - A fixed seed, so that a run repeats
   * - ``NUM_CORES``
     - 4, or the environment's
     - Threads of each OpenROAD step

``XDG_RUNTIME_DIR`` is set under the work folder, because the finish stage's
picture step makes one, and ``TMPDIR`` is ``/tmp``, because abc stalls on a
long one.

The slow Liberty is at 1.60 V, below the specification's 1.71 V floor, and at
100 C. The PDK has no ``sky130_fd_sc_hd`` Liberty at 125 C, so the last 25
degrees are covered only by the voltage margin. The fast corner is at 1.95 V
and -40 C, above the 1.89 V ceiling.

We tried the flow's wrapped arithmetic (``SWAP_ARITH_OPERATORS`` with
``OPENROAD_HIERARCHICAL``). The flow reported positive slack, but the routed
netlist keeps the adders as modules whose cells' names hold a ``/``, and 1078
drivers stayed without parasitics when the flow's SPEF was read back into the
routed design, flat or hierarchical. The flat flow with the cell list above
times every net.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - ``ref_clk``
     - 10 ns
     - The 100 MHz reference
   * - ``div_clk``
     - 3.9 ns
     - The divided clock at its fastest: 2.02 GHz at ff and -40 C over 8
   * - Gray count crossing, ``div_clk`` to ``ref_clk``
     - ``set_max_delay 3.9 -ignore_clock_latency``, no hold check
     - Any bit within one divided period, so at most one bit moves at a
       capture whatever the phase
   * - Move crossing, ``ref_clk`` to ``div_clk``
     - ``set_max_delay 3.9 -ignore_clock_latency``, no hold check
     - The toggles of ``align_move`` reach ``move_sync`` within one divided
       period, so a toggle is taken on the first divided edge after its
       reference edge, or on the second when a divided edge falls within its
       delay
   * - Reset release of the ``div_clk`` flops
     - false path from ``ref_clk`` through their ``RESET_B`` pins
     - Harmless at any time, because the count is only checked in increments
       and ``align_move`` is still at its reset value
   * - First synchroniser stage to the second
     - timed as it is, falling to rising edge
     - The half cycle is the resolution time
   * - ``rst_n``
     - false path
     - Asserted asynchronously. Its synchronised release is timed as recovery
       and removal
   * - ``lead``
     - 1 ns after the falling edge of ``ref_clk``
     - The detector's retiming flop runs on the falling edge of ``ref``
   * - Register port inputs
     - 2 ns after the rising edge
     - A CPU changes them away from the sampling edge
   * - ``code``, ``band``, ``track``, ``ratio``
     - 6 ns output delay on ``ref_clk``
     - They settle within 4 ns of the edge, because the DAC's settling counts
       in the loop's latency and a hop moves the tracking word with the code.
       For ``ratio`` this times the base program
   * - Step of ``ratio`` from the ``div_clk`` flops
     - 0.9 ns output delay on ``div_clk``, so 3.0 ns from the divided edge at
       the port, and not timed against ``ref_clk``
     - The divider cells read their program about 6.5 ns after the divided
       edge at N = 10, and earlier at ss_hot
   * - Programs registered on ``ref_clk`` to ``ratio``
     - not timed against ``div_clk``
     - They change only at a ``CTRL`` write, which starts the loop cold
   * - Other outputs
     - 2 ns output delay, 20 fF load
     -
   * - Derate
     - 0.95 early, 1.05 late, on cell and net delays
     - The specification's 5 %

Note that ``lead`` has only 4 ns to the next rising edge. The filter therefore
forms both outcomes of its update from its registers and lets ``lead`` pick one
at the end of the path, and the sequencer and its window guard read ``lead``
a cycle late from a register (see Controller logic, Gear ladder and Filter).

Timing and layout checks
------------------------

The bench reads the routed design (``6_final.odb``) with the flow's final SPEF
(one nominal extraction) into OpenROAD once for each corner, with that
corner's Liberty alone, the project's constraints and propagated clocks
(``flow/report.tcl``). Every driver must have parasitics, except the clock
tree's dummy loads and unused tie outputs, which drive no net. The worst slack
is taken from the table of every endpoint, which must agree with
``report_worst_slack``, and the derate is read back from ``write_sdc``. The
route violations are the last count of the detailed router, checked against
its DRC report, and the antenna violations come from ``check_antennas`` on the
final design. The step of a move is also reported alone, as the latest
arrival at the ``ratio`` ports from ``div_clk`` and its slack at each corner
(``ratio_step_arrival_slow_ns`` and the like). A missing or unread report
stops the bench with no figure.

The ``flow`` bench run of commit 6ab729b, on 4 threads (routed layout,
extracted parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 0.23
     - 2.64
   * - Hold slack (ns)
     - 0.39
     - 0.19
   * - Failing endpoints, setup and hold
     - 0, 0
     - 0, 0

Route violations were 0, antenna violations 0 (nets and pins) and the derate
read back was 5 %. Synthesis gave 6281 cells (47,696 um2) with 560
flip-flops and 5 clock gates. The routed design holds 6407 cells of logic
(51,533 um2, without fill, decap and tap cells) on a 346 um square die. The
flow took 577 s of its own steps, and the whole bench 627 s of wall time and
1737 s of CPU.

With the tracking word added (run ``fin_flow`` of commit fcb81be, on one
thread with ``NUM_CORES=1``, routed layout and extracted parasitics) the
routed design met every row again. Route and antenna violations were 0, the
derate read back was 5 %, setup slack was 0.21 ns at slow and 2.64 ns at
fast, hold slack 0.28 and 0.12 ns, with no failing endpoint. The design holds
6330 cells of logic (50,788 um2) and drew 4.907 mW over the same locked run.
Synthesis keeps no flip-flop for the word while it only holds its reset value,
and the routed design drives each of the 16 lines from a tie cell of its own
(``conb_1``). The bench took
1803 s of wall time and 1803 s of CPU on the one thread.

With drift tracking on the word (``signoff sim`` of the ``flow`` bench on
commit 397bcce, 4 threads, out folder ``build/flow_logic``, routed layout and
extracted parasitics, not a CI run) every row was met. Route and antenna
violations were 0, the derate read back was 5 %, setup slack was 0.10 ns at
slow and 2.53 ns at fast, and hold slack 0.18 and 0.12 ns, with no failing
endpoint. The routed design holds 9351 cells (74,988 um2) and drew 5.367 mW
over the locked run of the bench's synthetic ring, now with a unit table, in
which the word moves once in the step measurement. The bench took 866 s of
wall time and 2582 s of CPU. Two earlier runs of the word's logic missed
setup at slow after global routing and were stopped (see Design failures).
The slow corner's margin is small, and its worst path after global routing
ran from the integral word through the hop's re-centring sum to the integral
word.

With the divider program's moves on ``div_clk`` and the unit distances of
the tracker registered (``flow`` bench in the clean-clone CI run of commit
c7b11cd, 4 threads) every row was met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 0.08
     - 2.02
   * - Hold slack (ns)
     - 0.37
     - 0.18
   * - Failing endpoints, setup and hold
     - 0, 0
     - 0, 0
   * - Latest arrival at ``ratio`` from ``div_clk`` (ns)
     - 2.86
     - 0.98

Route and antenna violations were 0 and the derate read back was 5 %. The
worst setup path at slow is now the ``code`` port against its 6 ns output
delay (``code[2]``). The three ``tracker.reach_up`` bits that missed by 0.10
ns before the unit distances were registered now keep 0.79 to 1.09 ns, and
no bit of the reach sums keeps less than 0.50 ns. The step reached
``ratio`` 0.14 ns inside its 3.0 ns at slow, and at fast it is the worst
setup path. The routed design holds 9119 cells (74,977 um2). The netlist
matched the model on every cycle of the locked run and drew 5.500 mW at
typical. The bench took 2439 s of wall time and 3716 s of CPU beside the
other benches, 2377 s of it in the flow.

Power
-----

The activity is that of a locked loop. The bench runs a cold start of the
logic in the bit-exact model around a synthetic ring (a bank spanning 4 to 1
with 11 % of fine range, ring noise of -99 dBc/Hz at 1 MHz as the ``model``
bench gives at tt) until ``locked`` rises, and 2000 cycles on in lock. Its
inputs drive the routed netlist ``6_final.v`` in Icarus with the PDK's
functional cell models, a 0.1 ns delay on the flip-flops and none on gates, in
``flow/activity_tb.sv``. Each divided edge is placed on the side of its
reference edge where the model has it, because the divided edges clock the
divider program. The netlist's outputs, sampled 1 ns after each rising
edge, must equal the model's on every cycle of the run, or the bench fails.
The VCD of the 2000 locked cycles (20 us) is read into OpenROAD with
``read_vcd`` at typical (``tt_025C_1v80``, the flow's SPEF).

.. list-table::
   :header-rows: 1

   * - Group
     - Power (mW)
   * - Sequential
     - 1.79
   * - Combinational
     - 1.03
   * - Clock
     - 2.06
   * - Total
     - 4.88

The VCD annotated 22,159 of the netlist's 22,708 pins. 548 clock pins take
their activity from the clocks and one antenna diode's from propagation. This
is an estimate: the zero-delay simulation has no glitches, and the run is one
start at one corner.

Most of the power is in clocking the 560 flip-flops. We gated the clocks of
the registers that change only on rare events, with the PDK's latch-based
clock gate: the register block (written only by the CPU), the tracker's means,
learnt step and step scaling, and the lock detector's earlier windows. This
took the figure from 6.33 to 4.88 mW. The plan's budget for the logic was 2.0
mW, and the specification's limit on it is 20 mW.

Not run
-------

- No DRC deck or LVS beyond the flow's own checks. The router's DRC and the
  antenna check are those of OpenROAD.
- No timing at 125 C or at the supply's own limits, for want of Liberty.
- Power at slow or fast, or over a cold start, a hop or a ramp.
