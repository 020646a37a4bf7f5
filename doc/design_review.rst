Design review
=============

The plan of achene-trim was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported only faults they
could show. The plan was fixed before the first circuit was drawn, and no limit of the
specification was eased. A second review of the plan added six cases (R2-1 to R2-6), which
were taken up with the first whole-macro build. A review of that build (commit 0d61b83) added
seven more (R3-1 to R3-7), a review of the drawn sense column (commit 2d6808b) five more (R4-1
to R4-5), a review of the plan's changes after the drawn column five (P-1 to P-5), and a
review of the signed-off macro (commit 49ac1e7) and of the plan's next steps the R5 and P2
rows, of which those taken with reads two cycles apart are in the last table.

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
     - The cell held its npn_05v5 (collector VPP, base SL, emitter N1), with a saturated WWLb
       pull-down to set the link current. Superseded by P-1 and P-2: no NPN, the program diode
       is MN1's source junction fed from SL, and the series path sets the current.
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
       (verify, at the 7/31 tap of that tree) at -40 and 85 C (``signoff sim ... threshold
       --corner tt``). The tap is now 8/31 (design notes, "The verify threshold was below
       12 kOhm at ff"); on the tree of the drawn program path the verify threshold is 15.80 and
       15.69 kOhm at tt and 14.29 and 14.39 kOhm at ff, -40 and 85 C (``signoff sim ...
       threshold --corner tt,ff``, R4-2).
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

Findings of the review of the drawn sense column
------------------------------------------------

The netlists, layout script, GDS and benches of commit 2d6808b were reviewed with two short runs
(program at tt, and a copy of it with the heads' resistance added). Figures of this table are
from ``signoff sim`` and ``signoff run`` on the working tree of this change, with the bench and
corner given, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The kit generator's link cell is a 0.4 x 4.66 um poly strip with one contact 1.9 um
       from each end of the 0.36 um body, about 760 Ohm that the capacitance-only extraction
       drops. With it, the tt program current fell from 15.3 to 3.25 mA.
     - serious
     - Every link is a dog-bone drawn by the layout script: the marked body between 1.69 um
       wide heads with six rows of five contacts, the first row 0.05 um from the body, and a
       via stack to metal 3. The heads, contacts and stacks are ``link_series``, one named part
       a row at the row port, from the kit's contact models and sheet resistances: 52.7 Ohm at
       tt and 67.1 Ohm at ss and -40 C by the kit's values, 52.9 and 69.6 Ohm in the program
       bench. Program at ss and -40 C with it: 10.66 mA (``program --corner ss``). The
       arithmetic is in the design notes ("The program path as drawn").
     - ``program`` (program_current, every corner); ``memory`` (function_typical)
   * - R4-2
     - BL ran between VDDC and RBL and VREF between SL and SAEN in the column bus; the schematic
       columns tied their wiring to VSS, so a row of blown bits could move the shared VREF by
       about 26 mV and no bench saw it.
     - moderate
     - The bus runs VSS, BL, VSS, VREF, VSS, with SAEN, RBL and TRIP away from both, and inside
       the latch INP and INN now run between VSS tracks too, where they had coupled BL to VREF
       by 15.3 fF. The extracted BL now couples 0.90 fF to VREF, 1.13 fF to RBL and under
       0.3 fF to SAEN, TRIP and VDDC (147.5 fF in all). The schematic columns of the array
       carry 0.9 fF from each bitline to VREF and 146.6 fF to VSS, the fixture's neighbours
       0.9 fF and 190 fF (with the drains of the cells left out). With the neighbours unblown and open, ``threshold`` gave 6.555 and 6.757 kOhm at tt and -40 C, 6.698 and 7.005 at 85 C, 5.756 and 5.933 at ff and -40 C and 5.882 and 6.151 at 85 C (``threshold --corner tt,ff``).
     - ``threshold`` (read_threshold, the worse of the neighbours unblown and open, every
       corner)
   * - R4-3
     - Sixteen ``npn_05v5`` sat in a second deep n-well, while each channel's source junction
       is the real program diode, and the extracted source junction was not the schematic's.
     - moderate
     - No NPN in any cell, layout or bench, and no second deep n-well. MN1 carries its drawn
       junctions in the schematic (as 1.8 um2, ps 12.6 um, ad 1.74 um2, pd 12.58 um), the same
       as Magic extracts; LVS matches (``signoff run signoff/sense_column.toml``, ``SIGNOFF
       PASS``).
     - LVS of the column; ``program`` and ``vddc_loss``
   * - R4-4
     - The design notes gave the drawn column's ff threshold as 5.61 and 5.79 kOhm with no run;
       R3-3 quoted the verify threshold at the 7/31 tap, where the tree uses 8/31.
     - moderate
     - The 5.61 and 5.79 kOhm are withdrawn in the design notes, which now cite the CI run of
       commit 8fc4974 (5.67 to 7.46 kOhm over tt, ss and ff). R3-3 keeps its figure for its tree
       and adds the verify threshold at the 8/31 tap on this tree. Each figure in this table
       names its run.
     - the documents, read against their runs
   * - R4-5
     - The crossings ran on schematics, before the drawn column and its shielded bitline stood
       in the benches.
     - moderate
     - ``make crossings`` on the tree of commit 5bd80d2, on the drawn column with its shielded
       bitline and the drawn program path: ``SIGNOFF PASS`` in 16.6 minutes. Every binding row
       holds at all seven crossings (read threshold 5.51 to 8.04 kOhm, read current 50.96 to
       72.08 uA). The stretch row program_current is missed where the resistors are high and
       hot, 9.29 mA at ss and 85 C and 9.66 mA with ff transistors and high resistors at 85 C;
       this stays open and is written down in the design notes ("Crossing corners").
     - ``make crossings``, recorded in the design notes ("Crossing corners")

Review of the plan's changes after the drawn column
---------------------------------------------------

The changed plan (capture flip-flops in the logic, the standard step tolerance, dog-bone links
with a named series part, the program diode and the bus shields) was reviewed by one reviewer
who had only the specification and the plan, by reading and hand arithmetic on the kit's model
files. P-3 and P-4, on the capture and the step check, were taken up with commit 8f6b5bb, and
P-1, P-2 and P-5, on the program current and the cell's NPN, with the drawn program path
(design notes, "The program path as drawn"). P-2 is met for the program current but not for the
pull-down's saturation, which stays open with its analysis.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - The kit's ``npn_05v5`` of this size is deep in high injection at 15 mA (ikf 1.15 mA,
       rb 886 Ohm), so most of the link current came from SL, not VPP: 9.5 of 15.3 mA in the
       program bench of commit 2d6808b.
     - serious
     - No NPN in any cell or bench; the program diode is MN1's source junction. The SL
       pull-up is 480/0.5 um (11.8 Ohm at ss and -40 C), SL 3 um of metal 1, and each cell has
       a p+ tap butted along its 6 um source with 51 contacts. The program bench prints the link,
       SL and VPP currents: all of the 10.66 to 12.80 mA comes from SL, none from VPP
       (``program`` at every corner). The deep n-well's share in silicon is headroom.
     - ``program`` (program_current with isl_ma and ivpp_ma, every corner)
   * - P-2
     - With small contact arrays the kit's ss values use 3.47 of the 3.9 V at 10 mA and the
       WWLb pull-down leaves saturation; a part computed once at typical values shows 12.5 mA
       where the corner gives 10.1 mA.
     - serious
     - The series parts are built from the kit's elements and corner parameters
       (``link_series``, ``well_series``), and the contact arrays, the cell's channel and the
       heads were sized from the budget. Program current 10.66 mA at ss and -40 C, 10.85 at fs,
       11.62 to 12.80 elsewhere (``program`` at every corner). The budget closes for the
       current but not with the pull-down in saturation: the fixed drops leave it 0.125 V
       against a VDSAT of 0.91 V at ss and -40 C, so the path sets the current. This part of the
       plan stays unmet, with the analysis and the three attempts in the design notes ("The
       program path as drawn"). Outside the locked corners, ``make crossings`` gives 9.29 mA at
       ss and 85 C and 9.66 mA with ff transistors and high resistors at 85 C, also open
       (design notes, "Crossing corners").
     - ``program`` (program_current, every corner, with each term of the budget printed)
   * - P-5
     - An NPN in the cell schematic but not in the layout fails LVS.
     - moderate
     - As P-1: neither view holds one, and LVS of the column matches.
     - LVS of the column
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

Review of the signed-off macro and of the plan's next steps
-----------------------------------------------------------

Commit 49ac1e7, on which both configurations end ``SIGNOFF PASS``, was reviewed by reading its
layout script, extracted netlist, model, flow, logic and datasheet, with the latch deck and the
model bench run at tt. The plan's next steps (reads two cycles apart, the synchronisers, the
spare column and the byte program loop, and the sign-off budget) were reviewed by reading and
hand arithmetic. The rows below are those taken with reads two cycles apart. R5-3, R5-6 and the
other rows of the plan's review belong to the spare column and the program loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The drawn latch has about -20 mV of systematic offset against -2 to -6 mV for the
       schematic latch, from its internal drain nodes X1 and X2 (35.99 against 34.09 fF): the
       nfet row put X1's reset device 17.4 um further from the riser spine than X2's.
     - serious
     - Each latch pair is drawn side by side and mirrored (MN7 MN8 MN9 MN10 MN5 MN6, MP9 mirroring
       MP8), the OUTA and OUTB pairs face their drains inward, and the input pair's dummies sit
       on VDDR (MP10 in the schematic). X1 and X2 extract at 35.95 and 35.96 fF, and the drawn
       latch is within 1.6 mV of the schematic latch at every corner (``signoff sim ... model``
       at five corners on commit c8179a2; design notes, "The drawn latch's systematic offset").
       In the CI run of commit 575e352 model_agreement is 0.91 to 1.83 % and the sense column's
       configuration ends ``SIGNOFF PASS`` with 5.98 to 7.87 kOhm.
     - ``model`` (model_agreement, the drawn latch's offset printed at every corner); the sense
       column's configuration (DRC, LVS, column_threshold)
   * - R5-2
     - Tap 0 passes at every corner, so calibration has only ever kept tap 1 on transistors; the
       search past tap 0 and CAL_FAIL ran only in the logic bench.
     - serious
     - A wake case with 2 pF added to every bitline of the array (bench parameter
       ``cbl_added``): taps 0 and 1 fail, tap 3 is kept, every bit reads right and VALID rises
       (4.584 us, CI run of commit 575e352). With 4 pF taps 0 to 5 fail and tap 7 is kept, also
       with every bit right (``signoff sim ... wake --corner tt --at cbl_added=4p``; design
       notes, "Calibration on slow bitlines").
     - ``wake`` (own rows calibration_late_tap, kept tap at least 2, and
       calibration_late_tap_errors, at tt)
   * - R5-4
     - WAKE and the release of RSTN reach about 14 flip-flops unsynchronised, so a WAKE from a
       sleep controller on another clock could clear VALID without a wake or start a plain read.
     - moderate
     - A two-flop synchroniser on WAKE, reset high; RSTN asserted at once and released through two
       flip-flops. RD, PGM, ADDR, DIN and VERIFY stay synchronous, with their setup and hold from
       the flow in the datasheet. The logic bench raises WAKE at six phases of CLK and in four
       short pulses, each starting exactly one wake, and releases RSTN at five offsets within
       1 ns of an edge with every output known (logic bench of commit 138dae1).
     - ``logic`` (logic_bench, logic_reset); ``flow`` (pin requirements)
   * - R5-5
     - ber_weakest was printed as 2.2e-287 to 2.1e-116 from an offset sigma of ten samples, and
       ber_tail is mostly the assumed tail weight.
     - moderate
     - The offset sigma is taken at its upper 95 % bound (1.645 times the sample sigma for ten
       samples), a rate below 1e-12 is stated as an extrapolated bound of 1e-12, the margin is
       printed in sigma (13.9 to 22.1), the distribution is an input
       (``model/fuse_distribution.toml``), and the datasheet draws the error rate against the
       tail weight (``signoff sim ... model`` at five corners on commit 502be46).
     - ``model`` (model_ber_weakest, model_ber_tail); the datasheet's tail-weight curve
   * - R5-7
     - The datasheet gives the boot current min, typical and max all as 0.465 mA and the CI aim
       as 45 minutes where the specification says 30; the wake figure is a bar chart of phases,
       not a simulation.
     - minor
     - The datasheet gives the boot current over the corners, the CI aim of 30 minutes, which
       pins are synchronous, and the wake drawn from the tt wake's own waveforms
       (``wake_waves.txt`` written by the wake bench, drawn by ``doc/plots.py``). The couplings
       under the latch risers are not carried in the schematic columns; that part stays open.
     - reading the datasheet; ``wake`` at tt
   * - R5-8
     - In a shell without PDK_ROOT, Magic's rc file falls back to a path under HOME, cannot find
       its technology file and exits 0, so ``make layout`` passes without a GDS.
     - minor
     - The Makefile exports PDK_ROOT and PDK with their defaults, and the layout rule removes the
       GDS first and fails when Magic has not written it. On a fresh clone in a shell without
       PDK_ROOT and PDK, with an empty HOME, ``make layout`` wrote the GDS; with PDK_ROOT set to
       a folder without the kit it failed with "magic wrote no build/layout/sense_column.gds". ``make
       wake`` on a fresh clone of the tree of commit 47ca958 in such a shell ran to the end in
       11.0 minutes.
     - ``make layout`` and ``make wake`` on a fresh clone
   * - P2-3
     - The benches that reads two cycles apart do not touch already take 108 of a 150-minute
       budget, and two-cycle reads save only a few percent of a wake.
     - serious
     - Measured first (design notes, "Where a run's time goes, measured again"): device
       evaluation is two thirds to three quarters of every run, netlist expansion a few seconds,
       and a read costs the same whether it is one or two cycles from the next. The column
       fixture's reads start from an operating point in power-down in place of a supply ramp
       (25 % less CPU for the threshold bench, every threshold unchanged), and the powerdown
       cases run as two runs. The CI runs of commits 575e352 and 339649f took about 228 and 189
       CPU minutes with the faults, against this release's goal of 160 scaled to about 192 on
       this machine and the plan's 150 scaled to about 180, 9.6 and 8.6 minutes for their
       longest runs, and 40.1 and 31.7 minutes of wall time against 30. The plan's budget and the
       wall-time goal are not met; the four attempts and the best figures are in the design notes
       ("Run times of the CI runs of commits 575e352 and 339649f") and in ``signoff/pending``.
       With the spare column, the repair row and the loop in, the CI runs of commits d1fc8dd and
       26dfc15 took about 243 and 249 CPU minutes and 44.4 and 40.9 minutes, against the plan's
       180 (216 scaled) and 30; three more attempts are recorded ("Run times of the CI run of
       commit 26dfc15").
     - CPU minutes of each bench in the CI run (design notes)
   * - P2-5
     - HOLD released at the falling edge would give 50 ns plus the reset delay against the 50 ns
       rows, partly on the co-simulation's interface delays.
     - moderate
     - HOLD and LOAD leave the same falling-edge register, and HOLD reaches the SAEN gate
       through a read-domain delay stage (about 6 ns), so the latches reset only half a cycle
       after the capture edge. The wake's worst hold margin is 59.7 to 62.3 ns at the five
       corners (CI run of commit 575e352; design notes, "Reads two cycles apart").
     - ``wake`` (own row wake_capture_hold, every corner); ``access`` (capture_hold)
   * - R5-9
     - A cell selected at the capture edge emptied the last read's charged bitline through its
       unblown link, at 1.7 mA.
     - critical
     - Reads of a wake launch three cycles apart, rows off and bitlines precharged between.
     - ``column_read`` (read_current); ``logic``

Review of the plan's redundancy and loop
----------------------------------------

The spare column, the repair row and the byte program loop were reviewed in the plan by reading
and hand arithmetic, together with the rows R5-3 and R5-6 of the review of the signed-off macro,
which concern the program path. The logic figures below are from ``bash tests/logic/run_logic.sh``
on the tree of this change (35 cases, 4,148 reads timed, 543 program windows checked); the
transistor figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-3
     - The program procedure was incomplete for the integrator (no VPP range, ramp or order, no
       pulse limit, no action after CAL_FAIL, REF_ERR or a failed verify), the verify read ran
       only at the read supply, and the program current had no margin: 10.65 mA at ss and
       -40 C, 9.25 mA in a mismatch sample, 9.29 and 9.66 mA at hot crossings.
     - serious
     - The byte program loop with at most four pulses a bit and the repair; the verify threshold
       searched with VPP at 3.9 V as well as at the read supply (14.60 to 17.17 kOhm at tt, ss
       and ff before the cell was redrawn, the two searches within their 1.5 % brackets of each
       other); MN1 redrawn as two gates on one drain with a butted p+ tap outside each source,
       which halves the p-well side (82.5 to 41.7 Ohm at ss and -40 C), with the named parts
       computed again from the drawing. At ss and -40 C the program current is 13.07 mA at VPP
       3.9 V, 12.61 mA at 3.8 V and 11.34 to 14.77 mA over 30 mismatch samples, and 11.33 mA at
       the worst crossing (program bench alone, design notes, "Program current with margin" and
       "Crossing corners of the program path"). In the CI run of commit d1fc8dd the verify
       threshold holds 14.92 to 17.48 kOhm over both searches at every corner and temperature.
       The datasheet's section "Programming the part" gives the procedure.
     - ``program`` (own rows program_current_margin, program_current_low_vpp,
       program_current_mismatch); ``threshold`` (verify_threshold with both searches);
       ``memory`` (function_typical, function_typical_reset)
   * - P2-1
     - A dead column whose own cell holds a blown bit of the repair code (8 or 9 of the 14
       columns) failed its repair under the rule that a failed repair-row bit sets PGM_FAIL.
     - serious
     - The loop skips a code bit that lies in the failed column and accepts the code once the
       bitwise majority of the three copies, read back at the verify tap, equals it. The logic
       bench kills each of the 14 data columns in turn: every repair completes, and a following
       wake reads TRIM right with VALID high and REPAIR naming the column. A code majority
       that cannot be made right sets PGM_FAIL (its own case).
     - ``logic`` (logic_bench); ``make repair-record`` (column 6, whose cell holds a code bit)
   * - P2-2
     - An interrupted repair could leave an enabled code over a partly copied S, so a wake read
       the failed column's ones as 0 from S with VALID high.
     - serious
     - The order is the copy to S (S is unused while no code is enabled), the compare of S with
       C in every data row, the three column fields, and the three enable bits last; a later
       failed bit in a column finishes a partial field only when the field's majority is a
       subset of that column's bits. The logic bench asserts RSTN at 11 points of a repair
       (during an S pulse, after an S bit, during the compare, during a field pulse, after each
       field bit, after the first enable, during an enable pulse, after the second and third
       enables), each followed by a wake that finds either no repair with TRIM unrepaired or the
       whole repair, never VALID high over a blank S, and by a retry of the byte that passes.
     - ``logic`` (logic_bench); ``memory`` case 2 (own row function_typical_reset: RSTN during a
       pulse and a retry on transistors)
   * - P2-4
     - A link between the two thresholds in the failed column reads 1 in TRIM before the repair
       and 0 from S after it if the copy reads at the verify tap.
     - moderate
     - The copy reads every data row at the normal tap, the level that TRIM sees, programs S
       through the verify loop wherever C reads 1, and compares S with C at the normal tap. The
       logic bench's case with such a link in the failed column reads it as 1 in TRIM after the
       repair.
     - ``logic`` (logic_bench)
   * - P2-6
     - The plan named 16 output flip-flops for 17 columns.
     - moderate
     - One capture flip-flop a column, 17, each with an enable and no gated clock (Q14 is S,
       Q15 and Q16 the references). The flow times the larger logic with the same rows: setup
       slack 2.282 ns, hold slack 0.101 ns, no routing violation, 2,516 cells (``sh
       flow/run.sh`` on the tree of this change).
     - ``logic``; ``flow`` (flow_setup_slack, flow_hold_slack, flow_violations)
   * - P2-7
     - For the macro drawn at pitch, keeping only row slice 0 extracted would not say that the
       shared divider, replica and SAEN delay stay extracted, which the threshold, access and
       read-current rows need.
     - moderate
     - The plan for the drawn macro: every shared block and every row slice is extracted in
       every bench of the macro's configuration. The macro at pitch is the next work and is not
       built in this release; the drawn block is still the sense column.
     - the macro's configuration, once drawn (listed in ``signoff/pending``)
   * - R5-6
     - The SL line was carried as 3 Ohm at row 0 only, and the cell's vertical NPN was in no
       bench.
     - moderate
     - Both drawn SL lines are carried from the column's SL port to every row as kit metal
       elements, and the program bench takes the selected row as a parameter: row 15, the far
       data row, loses 0.26 to 0.40 mA against row 0. A bound run puts the kit's npn_05v5 on
       each source of every cell: at ff and 85 C the link carries 19.63 and 20.30 mA at VPP 3.9
       and 4.0 V, 6.5 and 6.7 mA of it from the deep n-well's VPP ring, and the unselected links
       at most 25.3 uA (design notes, "SL carried per row" and "A bound with the cell's vertical
       NPN").
     - ``program`` (own row program_current_far_row, every corner); ``program_bound`` (own rows
       program_bound_current, program_bound_disturb, at ff)

Run times
---------

Finding 6 asks for each bench's time and memory and the whole CI's wall time. The table is from
the CI run of commit 5bd80d2 (a clean clone, an empty HOME, eight cores), with the CI run of
commit 8f6b5bb beside it. The CPU time and peak resident size of each ngspice run were read from
``ps`` every 10 s during the run, so a time is at most 10 s short. Every whole-macro bench and
``mismatch`` and ``threshold`` ran with device bypass, the whole-macro benches at ``xtrtol=7``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - CPU time of a run (8f6b5bb)
     - Runs in CI
     - CPU time in CI (8f6b5bb)
     - Peak memory of a run
   * - ``column_read``
     - column fixture, 0.8 us
     - 1.1 to 1.9 min (0.6 to 0.9)
     - 10, and 10 more for the planted load fault
     - 15.5 and 10.6 min (8.8 and 6.0)
     - 1.18 GB
   * - ``threshold``
     - column fixture, 12 reads of 0.6 us
     - 8.7 to 10.2 min (3.9 to 4.9)
     - 10
     - 96.3 min (43.9)
     - 1.19 GB
   * - ``access``
     - whole macro and sequencer, 2.6 us
     - 4.4 to 5.1 min (2.2 to 2.6)
     - 10
     - 48.4 min (24.0)
     - 1.63 GB
   * - ``wake``
     - whole macro and sequencer, to VALID (about 6.2 us)
     - 17.6 to 19.8 min (7.7 to 8.4)
     - 5
     - 93.6 min (40.9)
     - 1.63 GB
   * - ``mismatch``
     - column fixture, 0.85 us
     - 1.3 to 2.1 min (0.4 to 0.8)
     - 30
     - 52.5 min (18.8)
     - 1.18 GB
   * - ``powerdown``
     - whole macro and sequencer, 14 us
     - 19.8 min (9.1)
     - 1
     - 19.8 min (9.1)
     - 1.63 GB
   * - ``memory``
     - whole macro and sequencer, 23 us of programming and a 6 us wake
     - 23.8 min (12.6)
     - 1
     - 23.8 min (12.6)
     - 1.66 GB
   * - ``program``
     - one program path, 3 us
     - 1.2 to 1.6 min (0.5)
     - 5
     - 6.9 min (2.4)
     - 0.56 GB
   * - ``vddc_loss``
     - one program path, VDDC falling over 1 us, 10 us or 1 ms
     - 1.1 to 4.2 min (0.3 to 1.4)
     - 15, and 30 samples
     - 72.6 min (24.9)
     - 0.57 GB
   * - ``sense_read``
     - extracted sense column, calibration and bisection
     - 0.4 to 0.6 min (under 0.1)
     - 6
     - 3.1 min (0.3)
     - 0.14 GB
   * - ``logic``
     - Icarus benches
     - seconds
     - 1, and 1 for the planted logic fault
     - seconds
     - small

The CI run of commit 5bd80d2 took 67.3 minutes: 66.3 for ``signoff/achene_trim.toml`` (62.7 for
the rows, 3.6 for the planted faults) and 53 s for ``signoff/sense_column.toml``, with about 443
CPU minutes of simulation, over the 45-minute aim. Every bench took about twice the CPU time of
the CI run of commit 8f6b5bb (32.8 minutes, 195 CPU minutes). The benches of commit 6c09b32, the tree before the
drawn program path, ran as long on this machine as this change's under the same load:
``access`` at tt took 341 and 267 s on that tree and 341 and 304 s on this change's, and
``wake`` at tt 1089 and 1056 s, with four runs sharing the cores (``signoff sim`` on a clone of
each). The longer CI is therefore this machine's, not the change's; this change was not run on
the machine of commit 8f6b5bb's run. The program and VDDC-loss benches grew more than the others
(2.8 and 2.9 times); their circuits changed most (drivers with three times the fingers, the
cell's junction in place of the NPN), and no run isolates the cause. The earlier CI runs took 90.5 minutes (commit 333cecb, the wake at trtol=1 and the
flip-flops at transistor level) and 63.9 minutes (commit 8fc4974, with bypass, which broke the
clock gate). ``make wake`` took 10.0 minutes on a fresh clone of commit 8f6b5bb, the build
included.
