Design review
=============

The plan of achene-trim was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported only faults they
could show. The plan was fixed before the first circuit was drawn, and no limit of the
specification was eased. A second review of the plan added six cases (R2-1 to R2-6), which
were taken up with the first whole-macro build. A review of that build (commit 0d61b83) added
seven more (R3-1 to R3-7), and a review of the plan's changes after the drawn column five
(P-1 to P-5), two of which are taken up so far.

Each row gives the failing case, its severity, the fix, and the bench and row that cover it.
"Open" means the fix is not in the design yet and the case stands in ``signoff/pending``.
The figures of the three review tables are from schematic netlists of the leaf cells. Runs named
``signoff sim`` were made on the working tree that became the commit after 0d61b83, with the
bench and corner given. From commit 333cecb on, every bench simulates the drawn sense column's
extracted netlist; the run-time table below is from the CI run of commit 8f6b5bb.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VREF has not settled when a read starts from power-down: a 20 uA string with 5 pF
       reaches only 20 to 45 percent of its tap voltage by SAEN, so the normal threshold falls
       to about 3 kOhm.
     - serious
     - A ratio-matched copy of the string at a tenth of the resistance (FAST) runs for the
       first cycle of every read sequence. Every RD starts from power-down.
     - ``threshold`` (rth_read_kohm, rth_verify_kohm, each read from power-down) and
       ``access`` at every corner and both temperatures
   * - 2
     - Precharge returning in the second cycle of a read clamps the bitlines before taps 4
       to 7 fire, so REF1 reads 0 and calibration fails.
     - serious
     - PCG only in the first high phase of a read; the latches hold until the next precharge.
     - ``access`` at tap 7 with two back-to-back reads of opposite data
   * - 3
     - With fixed link resistances the memory bench cannot see the program path: a wrong SL
       decode still reads back the intended pattern.
     - serious
     - A bit counts as blown only if its link carried 10 to 30 mA for the whole pulse while
       every other link stayed below 100 uA; the blown links are then set with alterparam and
       read back by a wake, counted against the intended pattern.
     - ``memory`` (row function_typical)
   * - 4
     - An RSTN during a pulse, a WAKE during PGM, or SL rising with WWLb forward-biases a whole
       column.
     - serious
     - WAKE, RD and PGM only while idle; unselected WWLb rise before SL, SL falls first, and
       each WWLb driver releases after a delay of its own in the VPP domain.
     - ``memory`` with an RSTN during one pulse and a WAKE during PGM; logic bench cases
   * - 5
     - The cell's vertical NPN, not the SL driver, carries the program current.
     - serious
     - The cell holds its npn_05v5 (collector VPP, base SL, emitter N1); the saturated WWLb
       pull-down sets the link current.
     - ``program`` (iprog_ma with SL and VPP currents); ``memory`` blow criterion
   * - 6
     - A memory bench that programs a full checkerboard overruns CI.
     - serious
     - CI programs six ones on the wrapped diagonal (rows 0, 3, 5, 8, 12 and 14), a pulse cut
       by RSTN and one DIN = 0 operation with a 10-cycle pulse, 23 us of programming. The
       plan's 16 ones and 16 DIN = 0 operations were cut because a whole-macro run in ngspice
       programs at 2 to 3 minutes per microsecond with the cores shared, so the plan's pattern
       would take about two hours. The full pattern stays a make target to be written.
     - CPU times in the table below
   * - 7
     - A verify tap at 0.25 VDDR gives 18.7 to 19.2 kOhm at ss and 85 C.
     - moderate
     - Verify tap at 7/31 of the string (0.226 VDDR). The simulated thresholds came out lower
       than this estimate (11.60 to 14.28 kOhm in the CI run of commit 89ca488), so the tap is
       now 8/31 (0.258 VDDR); see the design notes.
     - ``threshold`` rth_verify_kohm at both temperatures
   * - 8
     - A floating replica bitline drifts to mid-rail in power-down and its trip detector
       conducts.
     - moderate
     - Bitlines and the replica stay precharged to 0 V while EN is low, except in program mode.
     - ``powerdown`` case after a full wake
   * - 9
     - VALID rises over a failed calibration or a wrong reference bit.
     - moderate
     - VALID only after a passing calibration and correct reference bits in every row, else
       REF_ERR.
     - logic bench cases with no passing tap and with a wrong reference bit
   * - 10
     - With VDDC off an active-low control turns the read domain on.
     - moderate
     - Every control that crosses up is active high and 0 V means off.
     - ``powerdown`` case with VDDC at 0 V

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - VDDC decays slowly during a program pulse. Each WWLb and SL driver has its own
       up-shifter, so a row's WWLb can release while SL of the selected column is still high,
       and that row's pull-down then draws program current through an unselected link.
     - serious
     - Held for the design as built. Each SL driver has a VDDC monitor in the VPP domain that
       turns SL off while VDDC is still at 0.97 to 1.18 V, and a row driver releases WWLb only
       once VDDC is below 0.44 to 0.79 V (every corner, 1 ms fall; ``vddc_loss`` in the CI run
       of commit 89ca488, schematic), so SL falls first by VDDC level, not by a delay. Holding every WWLb until all SL lines are sensed low is not
       built: the gap is at least 0.36 V against a sigma of about 16 mV for each trip level.
     - ``vddc_loss`` rows ``vddc_loss_disturb`` (VDDC falls over 1 us, 10 us and 1 ms during a
       pulse, with the SL driver 50 mV late, every corner) and ``vddc_loss_mismatch`` (30
       samples at tt, 1 ms)
   * - R2-2
     - ADDR and DIN decoded live during a pulse would blow a second fuse when the user sets up
       the next address while BUSY is high.
     - serious
     - ADDR, DIN and VERIFY are registered at the edge that accepts PGM or RD and ignored until
       BUSY falls.
     - logic bench (changes during BUSY); ``memory`` changes ADDR and DIN during every operation
   * - R2-3
     - PGM held high through a reset release, or at power-up, starts a second pulse.
     - serious
     - After reset each of PGM, RD and WAKE must be sampled low before a rise is accepted.
     - logic bench (each held high through release); ``memory`` holds PGM high through the
       release of its mid-pulse reset
   * - R2-4
     - Sixteen read currents share one WWLb pull-down, which adds 0.5 to 1.6 kOhm in series
       with each link and can push the normal threshold under 5 kOhm.
     - moderate
     - Each WWLb driver has a wide read pull-down gated by the row's own RWL, off in program
       mode. The 3.66 kOhm seen at tt and 85 C came from the WWLb driver's pull-up, held on at
       power-up by its release delay; its capacitor now returns to VPP (see the design notes).
     - ``threshold`` with the fifteen neighbours of the row unblown and then open, both held to
       the read-threshold limits
   * - R2-5
     - The program pulse had no length, and the memory bench counted any current as a blow.
     - serious
     - The pulse is a sequencer parameter, 200 cycles (20 us) as shipped; the memory bench runs
       a 10-cycle build and counts a link as blown only if it carried 10 to 30 mA for the whole
       pulse with every other link below 100 uA.
     - logic bench (pulse width and shipped value); ``memory``
   * - R2-6
     - An RD after reset and before any WAKE would use tap 0 and could read a blown fuse as 0.
     - moderate
     - CAL_TAP resets to 7 and keeps it until a calibration finishes.
     - logic bench (RD right after reset); ``access`` reads at the reset tap

Findings of the review of the first whole-macro build
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - ``read_current`` divided the link voltage by the nominal 50.44 Ohm, but the drawn link
       is about 39 Ohm at ff and -40 C. The link device itself carried 111.4 uA there, 0.3 ns
       after SAEN, where the row printed 86.3 uA. The peak is the kickback of the latch's input
       pair onto the bitline, since only INN had an RC filter.
     - serious
     - The figure is now the peak current of the selected link device over the whole read, and
       the memory bench takes every link current from its device. INP has the same filter as
       INN (one 6.5 kOhm string unit and a 0.1 pF MIM capacitor), so the kickback charge goes
       into the filter capacitor. At ff and -40 C the peak fell from 111.4 to 89.6 uA, with
       80.3 uA before SAEN (``signoff sim ... column_read --corner ff --at temp=-40``, before
       and after the change).
     - ``column_read`` (read_current, every corner, -40 and 85 C); ``memory``
   * - R3-2
     - DOUT was captured on the edge that also lowered EN in READ and DRAIN and launched the
       next read's precharge in a wake. The latch outputs held through the capture only by
       about 2.5 ns of analog and logic delay at tt.
     - serious
     - Reads of a sequence now start three cycles apart. EN, VSEL, the tap and the row line
       stay unchanged through the capture edge and change one edge later, where the next
       precharge also starts. The logic bench fails any change of these, or a launch, between
       a capture edge and the next edge. ``access`` prints the hold margin, 104.5 ns at ff and
       85 C (``signoff sim ... access --corner ff``). A wake takes 57 cycles when tap 0
       passes, 5.68 us at tt, against 3.98 us before.
     - ``logic`` (logic_bench); ``access`` (own row capture_hold, at least 50 ns, every corner,
       -40 and 85 C)
   * - R3-3
     - The programmed resistance of each fuse was a plain resistor inside ``efuse_cell``,
       which LVS refuses and extraction loses.
     - serious
     - ``efuse_cell`` holds kit devices only. The programmed part of each link is one named
       resistor a row, ``rgap_r_c`` in the array (``rgap0`` to ``rgap15`` in the column
       fixture), between the cell's link end LINK and the row's WWLb line. The sense column
       brings every link end out as a port, so a drawn column keeps the fuse state as a bench
       parameter. The move keeps the same elements in series between the same nodes. No run
       isolates it, because the latch filter and the fixture's loads changed in the same tree;
       with all three, ``threshold`` at tt gave 6.61 to 6.90 kOhm (normal) and 13.46 kOhm
       (verify, at the 7/31 tap) at -40 and 85 C (``signoff sim ... threshold --corner tt``).
     - ``threshold``, ``sense_read``
   * - R3-4
     - The cell's ``npn_05v5`` had its substrate terminal on VPP.
     - moderate
     - The substrate is on VSS in ``efuse_cell`` and ``ref12k_cell``, which gained a VSS port.
     - LVS of the drawn column, once drawn
   * - R3-5
     - The column fixture left the neighbours' latches without down-shifters, q0 without a
       flip-flop, and held rows 2 to 15 with an ideal 0 V source.
     - moderate
     - Every row has its own RWL and WWLb driver, every column's latch drives a down-shifter
       and a ``dfxtp_1`` flip-flop, and the sense column's wire estimates sit on its BL and RBL
       ports. A read in the fixture now takes 1.3 GB and about 1.5 times longer.
     - ``column_read``, ``threshold``, ``mismatch``
   * - R3-6
     - The program path carried 15 to 19 mA through WWLb, SL, VPP and the deep n-well with no
       wire resistance.
     - moderate
     - Estimated from the kit's sheet resistances: 16 Ohm on each WWLb line (130 um of 1 um
       metal 2 with the selected cell at its far end), 10 Ohm on SL, 3 Ohm on the VPP feed and
       220 Ohm of deep n-well from each cell to the column's n-well ring. At tt the program
       current is 15.3 mA with 9.5 mA from SL and 5.7 mA from VPP (``signoff sim ... program
       --corner tt``).
     - ``program`` (program_current), ``vddc_loss``
   * - R3-7
     - A tt wake with KLU and ``xtrtol=7`` read REF0's unblown fuse as 1 within one step after
       SAEN, set REF_ERR and left VALID low, while the same wake with trtol=1 was correct.
     - serious
     - Every bench that decides bits uses gear integration with KLU. The whole-macro benches
       keep the step tolerance at 7. On commit 0d61b83 the tt wake with trapezoidal steps and
       ``xtrtol=7`` again ended with REF_ERR set, while gear with ``xtrtol=7`` and gear with
       trtol=1 both read every bit and gave 3.982 us and 0.625 mA, in 9.9 and 17.3 minutes.
     - ``wake`` at tt with trtol=1 against the shipped setting, in the design notes. The wake
       bench itself now runs at trtol=1, because the sf wake stopped on a co-simulation time
       reversal at 7 in the CI run of commit 6e820f8

Review of the plan's changes after the drawn column
---------------------------------------------------

The changed plan (capture flip-flops in the logic, the standard step tolerance, dog-bone links
with a named series part, the program diode and the bus shields) was reviewed by one reviewer
who had only the specification and the plan, by reading and hand arithmetic on the kit's model
files. Two of its findings, on the capture and the step check, are taken up here. The other
three (P-1, P-2 and P-5, on the program current and the cell's NPN) concern the program path,
which is still that of commit 2d6808b, and are not taken up yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-3
     - Hold in the wake rests on the next precharge. With the capture flip-flops in the logic
       the co-simulation samples with no setup or hold, and only the access bench printed a
       hold margin, for reads from power-down.
     - moderate
     - The wake bench prints setup and hold at every capture of the wake, the worst as its
       figures, and ``access`` prints setup beside hold (``benches/capture_margins.py``, from
       the receiving buffer's output to the capture edge and back). At tt the wake gave
       107.81 ns of setup and 120.05 ns of hold, and ``access`` 62.76 ns of setup (85 C) and
       107.31 ns of hold (``signoff sim ... wake`` and ``access --corner tt`` on the tree of
       commit 8f6b5bb, before bypass). In its CI run the wake's hold was 116.6 to 124.2 ns,
       and ``access`` gave 30.6 to 102.8 ns of setup and 106.8 to 108.7 ns of hold.
     - ``wake`` (own row wake_capture_hold, at least 50 ns at every corner); ``access`` (own
       rows capture_setup, at least 20 ns, and capture_hold, every corner, -40 and 85 C)
   * - P-4
     - The tightened-step check is long and leaves out the memory bench.
     - moderate
     - ``make step-check``, outside CI, runs the wake at every corner and the memory bench at
       tt with the shipped options and again at trtol=1 without bypass, compares decisions and
       figures (``benches/step_check.py``) and the design notes record the result with each
       run's time. Its run on commit 8f6b5bb found every decision in agreement, with figures
       within 0.12 % and 0.5 ns, in 42 minutes.
     - ``make step-check``, recorded in the design notes ("The step-tolerance check")

Run times
---------

Finding 6 asks for each bench's time and memory and the whole CI's wall time. The table is from
the CI run of commit 8f6b5bb (a clean clone, an empty HOME, eight cores). The CPU time and peak
resident size of each ngspice run were read from ``ps`` every 10 s during that run, so a time is
at most 10 s short. Every whole-macro bench and ``mismatch`` and ``threshold`` ran with device
bypass, the whole-macro benches at ``xtrtol=7``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - CPU time of a run
     - Runs in CI
     - CPU time in CI
     - Peak memory of a run
   * - ``column_read``
     - column fixture, 0.8 us
     - 0.6 to 0.9 min
     - 10, and 10 more for the planted load fault
     - 8.8 and 6.0 min
     - 1.18 GB
   * - ``threshold``
     - column fixture, 12 reads of 0.6 us
     - 3.9 to 4.9 min
     - 10
     - 43.9 min
     - 1.19 GB
   * - ``access``
     - whole macro and sequencer, 2.6 us
     - 2.2 to 2.6 min
     - 10
     - 24.0 min
     - 1.63 GB
   * - ``wake``
     - whole macro and sequencer, to VALID (about 6.2 us)
     - 7.7 to 8.4 min
     - 5
     - 40.9 min
     - 1.63 GB
   * - ``mismatch``
     - column fixture, 0.85 us
     - 0.4 to 0.8 min
     - 30
     - 18.8 min
     - 1.18 GB
   * - ``powerdown``
     - whole macro and sequencer, 14 us
     - 9.1 min
     - 1
     - 9.1 min
     - 1.63 GB
   * - ``memory``
     - whole macro and sequencer, 23 us of programming and a 6 us wake
     - 12.6 min
     - 1
     - 12.6 min
     - 1.66 GB
   * - ``program``
     - one program path, 3 us
     - 0.5 min
     - 5
     - 2.4 min
     - 0.56 GB
   * - ``vddc_loss``
     - one program path, VDDC falling over 1 us, 10 us or 1 ms
     - 0.3 to 1.4 min
     - 15, and 30 samples
     - 24.9 min
     - 0.57 GB
   * - ``sense_read``
     - extracted sense column, calibration and bisection
     - under 0.1 min
     - 6
     - 0.3 min
     - 0.14 GB
   * - ``logic``
     - Icarus benches
     - seconds
     - 1, and 1 for the planted logic fault
     - seconds
     - small

The CI run took 32.8 minutes: 32.4 for ``signoff/achene_trim.toml`` (30.3 for the rows, 2.1 for
the planted faults) and 23 s for ``signoff/sense_column.toml``, with about 195 CPU minutes of
simulation. The memory run sets the end: signoff starts it after the runs of the rows before
function_typical, 17.4 minutes in, and it ended 29.9 minutes in. The earlier CI runs took
90.5 minutes (commit 333cecb, the wake at trtol=1 and the flip-flops at transistor level) and
63.9 minutes (commit 8fc4974, with bypass, which broke the clock gate). ``make wake`` took
10.0 minutes on a fresh clone of commit 8f6b5bb, the build included.
