Design notes
============

Each note records a failure met while building achene-trim, its cause and the fix. Figures name
the run that made them. Figures from before commit 333cecb are from schematic netlists of the
leaf cells; from that commit on, the sense column in every bench is the drawn column's extracted
netlist. Runs named ``signoff sim`` without a commit in the notes up to "Crossing corners" were
made on the working tree that became the commit after 0d61b83.

Cell parameters were ignored in the array
-----------------------------------------

The fuse cell takes its link resistance as the parameter ``rfuse``. xschem writes a schematic's
``.param`` lines inside the subcircuit body and never on the ``.subckt`` line, and ngspice then
evaluates the quoted link expression with the body's default, so every link in the array was
50 Ohm whatever the instance asked for. The Makefile now moves each cell's ``.param`` defaults onto
its ``.subckt`` line after netlisting, which makes them formal parameters that an instance can
override.

Netlist expansion grows with the square of the device count
-----------------------------------------------------------

The whole macro (about 4,200 kit devices) spent 238 s of a 249 s run in ngspice's subcircuit and
parameter expansion, because every kit MOSFET brings its own binned model cards. A flat test of
500, 1,000 and 2,000 ``nfet_g5v0d10v5`` instances took 3.9, 15 and 72 s. Two changes follow:

- The column benches (``column_read``, ``threshold``, ``mismatch``) use a fixture of one sense
  column, the drivers of rows 0 and 1, and the other fifteen columns as loads (their cells on
  rows 0 and 1, front end and latch on the shared VREF and SAEN), about 1,500 devices.
- The threshold search changes the selected link with ``alter`` on its resistor, which needs no
  new expansion, rather than ``alterparam`` and ``reset``.

A forced 0.2 ns step made the first read take 9 minutes
-------------------------------------------------------

``.tran 0.2n 800n`` caps ngspice's step at 0.2 ns. The benches now give a step of 5 to 10 ns and
let the truncation-error control place points on the edges.

The output flip-flops clocked on every cycle
--------------------------------------------

Enable flip-flops on the free-running clock toggled their internal nodes on every edge, in every
bench and in power-down. One kit clock gate (``dlclkp_2``) now passes the clock to sixteen plain
``dfxtp_1`` flip-flops only on a capture edge, so the macro is quiet between reads and the long
program phase of the memory bench is cheap to simulate.

The co-simulated sequencer ran ahead of the analog solution
-----------------------------------------------------------

With a 0.1 ns output delay the whole-macro wake printed ``time reversal`` errors from the Icarus
interface. d_cosim advances the Verilog only at the end of an accepted analog step, so an output
that answers an input within that step is scheduled before the step's end, and ngspice backs up
past a time that the sequencer has already reached. A delay of 1 ps gave fewer errors but not
none. The sequencer's output delay is now 1 ns, longer than the first step after an input event,
its input bridges wait 1 ns and its output bridges have 0.5 ns edges, and the clock starts once
the supplies are up. The tt wake then ran past 1.2 us with no error, where the 1 ps version had
failed at 0.6 and 0.9 us.

A verify read could start before WWLb was released
--------------------------------------------------

Each WWLb driver holds its line at VPP for 160 to 380 ns after its input falls (187 to 603 ns
with VPP at the read supply), so that SL always falls first. The sequencer dropped BUSY one cycle
after it lowered the WWLb inputs, so an RD of another row could launch while that row's WWLb was
still high and read its cell as blown. The sequencer now waits eight cycles (0.8 us) after
lowering WWLb before it clears PROG and BUSY, and the logic bench checks the new operation length.

The cell's NPN is too small to carry the program current
--------------------------------------------------------

The fuse cell holds one ``npn_05v5`` of 1 x 2 um. At 15 to 19 mA it runs in high injection with a
current gain of about 0.5 to 2, so the SL driver supplies 8 to 13 mA of base current and the deep
n-well only 5.6 to 8.2 mA (``program`` bench, all corners at -40 and 85 C, run outside CI with the
driver cells). The WWLb pull-down sits at the knee of saturation with 0.8 to 1.1 V across it, so
the cell and the pull-down share control of the current. The program current is still within
15.2 to 18.7 mA at every corner, against the stretch limit of 10 to 30 mA. A larger emitter
would let the pull-down set the current as planned, and is left for the cell's layout.

The link current read from its voltage moves with the resistor corner
---------------------------------------------------------------------

The memory bench takes each link's current as its voltage over the drawn 50.44 Ohm. The drawn
value moves with the resistor corner and temperature, so this reads 13.6 mA for a true 17.5 mA at
ff and -40 C, and 19.3 mA for 16.6 mA at ss and -40 C. The memory bench runs at tt and 27 C only,
where the drawn value holds. The ``program`` bench reads the current from the link resistor itself.

Loop variables read as vectors in the bench control blocks
----------------------------------------------------------

In ngspice's control language a ``foreach`` variable is a shell variable, so ``if column eq 0``
looks for a vector named ``column``, finds none and takes the other branch. The first mismatch
run therefore probed nodes that do not exist and compared decisions with nothing, and the memory
bench would have done the same for column 0. The decks now write ``$column``, ``$read`` and
``$c``. After the fix a nominal mismatch run at ss reads both rows of all sixteen columns
correctly with 148 mV of bitline margin at SAEN (``signoff sim ... mismatch --corner ss
--samples 0``). The threshold search keeps its state in shell variables for the same reason, since
every ``run`` opens a new plot and hides the vectors of the last one.

The normal threshold falls below 5 kOhm at tt and 85 C
------------------------------------------------------

Attempt 1. With the fifteen neighbours of the read row unblown, the search at tap 1 from
power-down gives 3.66 kOhm at tt and 85 C, against 6.75 kOhm with the neighbours open. Every other
corner and temperature gives 5.58 to 8.00 kOhm with either neighbour state (``threshold`` bench,
signoff run of commit d7c9b2c). The likely causes, not yet separated by a run, are the
neighbours' current through the row's shared WWLb pull-downs and a bitline that has not settled
by SAEN at tap 1. The row stayed open in ``signoff/pending`` with this figure.

Attempt 2 found the cause in the WWLb driver. Its release delay charges the capacitor CDL on node
DL through a long PMOS, and DL low keeps the driver's pull-up MPW on, as it must after a program
pulse. CDL's lower plate was on VSS, so at power-up DL started at 0 V and took 0.5 to 1.5 us to
charge. During that time MPW held every WWLb line up against the row's read pull-down, and the
reads of the threshold search, which start from power-down, saw a raised WWLb. CDL now sits between DL and VPP, so DL rises with VPP
and MPW stays off at power-up. A single run at tt and 85 C then gave 6.34 to 7.19 kOhm and a
verify threshold of 12.68 kOhm (``signoff sim ... threshold --corner tt --at temp=85``, before
the two changes below), and the CI run of commit 89ca488 gave 5.82 to 7.66 kOhm at every corner
and both temperatures. The same CI run measured 0.11 uA of power-down current after the VDDR
ramp in reset, where the run of commit d7c9b2c had 0.36 uA; the charge of DL through MPDL after
power-up is the likely difference, which no run has separated.

XSPICE devices cut the step tolerance
-------------------------------------

With any XSPICE device in a deck, ngspice sets ``trtol`` to 1 in place of 7, which makes the
whole-macro runs take about 2 to 4 minutes per microsecond. A wake at tt with
``.options xtrtol=7`` ran about twice as fast with no time reversal (run in a scratch folder from
the signoff deck of commit d7c9b2c). The memory bench, whose 23 us program phase would otherwise
not fit CI's time, sets it. The other whole-macro benches keep the default, with which all five
wake corners read the stored pattern without error.

Memory bench flow
-----------------

A short memory run of three operations found that ``$r.n1`` in a vector name is read as a
variable named ``r.n1``. The deck now writes ``{$r}`` and ``{$c}``. The same run showed that the
``stop``, ``alter`` and ``resume`` sequence works with the co-simulated sequencer: the run paused
at the end of programming, the loops ran, and the transient resumed into the wake. The fixed deck
has not yet been run to its end.

The kit's mismatch was applied to the programmed part of each link
------------------------------------------------------------------

The link was one ``res_generic_po`` of 0.4 x 0.36 um whose parameter ``r`` added the programmed
resistance. The kit scales the whole value of that device, ``r`` included, by its area mismatch of
about 32 percent sigma at this size, so in the mismatch run the 12 kOhm links drew values from
about 2 to 15 kOhm, where the specification sets the fuses at 500 Ohm and 12 kOhm. The drawn link
keeps its mismatch; the programmed part is now a plain resistor ``RGAP`` in series, a state set
by the bench and not a drawn device. After the change the 30 samples at ss had 164.8 to
172.4 mV of bitline margin and no step failure, where sample 15 had stopped with ``Timestep too
small`` at a WWLb driver in the CI run of commit a44750b (``signoff sim ... mismatch --corner
ss``, working tree of commit a44750b with this change and the one above).

Trapezoidal steps flipped a latch in the mismatch run
-----------------------------------------------------

The same mismatch run still gave read errors in three samples (2, 5 and 1 bits), all on the
12 kOhm row. In sample 20, column 5 showed the latch resolving correctly (OUTB 0.7 V, OUTA 0.26 V)
and then, within one accepted step of 0.5 ns, its other output stage jumped to the set state
while the input that sets it stayed below 0.26 V; SAEN rang by 0.2 V around its edge, the mark of
trapezoidal integration on a fast edge. The same sample read every bit correctly with the step
held to 0.05 ns, with the step held to 0.2 ns, with ``trtol=1``, with ``reltol=1e-4`` and with
gear integration. The latch decides with 1.9 V on OUTB before its self-timed reset, so the
circuit was not at fault. The column fixture, which serves ``column_read``, ``threshold`` and
``mismatch``, now selects gear integration, the cheapest of the five (36 s against 24 s for the
sample). The 30 samples at ss then read every bit correctly with 161.6 to 167.7 mV of margin
(``signoff sim ... mismatch --corner ss``, same tree). The whole-macro benches keep trapezoidal
integration; in the CI run of commit 89ca488 they read every bit correctly at every corner.

VDDC lost during a program pulse
--------------------------------

The second review asked whether a row's WWLb can release while SL is still high when VDDC decays
slowly during a pulse (case R2-1). The ``vddc_loss`` bench holds a pulse on row 0 of one column,
with the fifteen other rows raised, and lets VDDC fall to 0 V over 1 us, 10 us or 1 ms. The SL
driver and its enable buffer see VDDC 50 mV later than the row drivers, so that the SL driver
trips late, as the review's 30 mV mismatch would make it. In the CI run of commit 89ca488 no
unselected link carried more than 26.7 uA over the whole run at any corner; from the start of
the loss on, no more than 17.0 uA with the 1 us fall and 1.6 uA with the 1 ms fall, and no more
than 19.5 uA in the 30 mismatch samples at tt with the 1 ms fall. The design needs no change for
this case. The SL driver's VDDC monitor turns SL off at a VDDC of 0.97 to 1.18 V, while the row
drivers release WWLb only below 0.44 to 0.79 V, at least 0.36 V lower at every corner with the
1 ms fall. Over the 30 samples the two levels were 1.04 to 1.12 V and 0.64 to 0.70 V, each with a
sigma of about 15 mV (same run). The order is set by the two trip levels, not by the release
delay. The bench checks one column; the other columns' cells on the raised rows have their SL at
0 V and no path for current.

Deck parameters do not reach the control block
----------------------------------------------

The first ``vddc_loss`` deck wrote ``{vpp}`` and ``{t_loss}`` in its measures. Braces are
expanded only in the netlist, so the measures failed and took the run with them. The control
block now takes half of the largest SL voltage from the waveform and writes the loss time as
1 us, with a comment that ties it to ``t_loss``.

The latch kicked its input pair's charge onto the bitline
---------------------------------------------------------

``column_read`` took the link current as the link's voltage over the nominal 50.44 Ohm. The
drawn link is about 39 Ohm at ff and -40 C, and the link device itself carried 111.4 uA at that
corner, 0.3 ns after SAEN rose, against a limit of 100 uA. Before SAEN it carried at most
81 uA. When SAEN fires, the tail of the PMOS input pair rises and couples through the gate of
the INP device straight onto the bitline, whose only path to ground is the selected cell, so
the charge flows through the link. INN had an RC filter and INP had none.

INP now has the same filter as INN, one 6.5 kOhm string unit and a 7 x 7 um MIM capacitor, so
the kickback charge goes into the capacitor and reaches the bitline spread over about 0.8 ns.
With the figure taken as the peak current of the link device over the whole read, ff and -40 C
gave 89.6 uA, 80.3 uA of it before SAEN (``signoff sim ... column_read --corner ff --at
temp=-40``, 111.4 uA with the same deck before the filter). Both latch inputs now see one RC,
which also suits the matched layout of the pair.

Trapezoidal steps flipped a reference latch in a wake
-----------------------------------------------------

With XSPICE devices in a deck, ngspice cuts the step tolerance to 1, and the whole-macro
benches ran with trapezoidal integration at that tolerance. Raising it to 7 halves the run
time, but a tt wake then read REF0's unblown fuse as 1 in one boot read and ended with REF_ERR
set. Three wakes at tt, each run in a scratch copy of commit 0d61b83 with only the options line
changed, gave:

.. list-table::
   :header-rows: 1

   * - Options
     - Result
     - Time of the run
   * - KLU, trapezoidal, ``xtrtol=7``
     - REF_ERR set, VALID low
     - 6.0 min
   * - KLU, gear, ``xtrtol=7``
     - VALID, every bit right, 3.9819 us, 0.6250 mA
     - 9.9 min
   * - KLU, gear, trtol=1
     - VALID, every bit right, 3.9818 us, 0.6243 mA
     - 17.3 min

Gear with ``xtrtol=7`` keeps the decisions and figures of the tighter step, so the access,
powerdown and memory benches use it, and the column fixture uses KLU and gear at the default
tolerance. On the finished tree (the commit after 0d61b83) the tt wake gave 5.6821 us and
0.4461 mA with gear at 7 and 5.6818 us and 0.4457 mA with gear at 1, every bit right in both,
in 12 and 26 minutes with other runs sharing the cores.

In the CI run of commit 6e820f8 the sf wake at 7 stopped reporting after ten ``time reversal``
errors from the co-simulated sequencer between 2.6 and 6.2 us, and ended with REF_ERR set and
VALID low while every TRIM row was right. The step control had rejected steps that the
sequencer had already run past, so the read results it took no longer matched the analog
solution. The other four wake corners, all ten access runs, the powerdown run and the memory
run at 7 finished with no such error. The wake bench now runs at the step tolerance of 1 that
XSPICE sets, with gear and KLU. ``signoff sim ... wake`` on the commit after 6e820f8 then read
every bit at all five corners with VALID set and no time reversal, 5.6818 us at every corner
and 0.37 to 0.54 mA of mean boot current, in 20 minutes for the five runs side by side. The memory bench, which set ``xtrtol=7`` with trapezoidal
steps on its own, now takes the common setting. Each run held 1.8 GB.

The extracted read current is over 100 uA at ff
-----------------------------------------------

With the drawn column, ``column_read`` peaks at 104.51 uA at ff and -40 C (CI run of commit
333cecb). At tt and -40 C the same deck gives 83.2 uA on the extracted column and 70.1 uA with
the schematic column put back (ngspice alone, in a scratch folder). The peak comes
about 8 ns after LOAD turns on, before SAEN, so it is not the latch's kickback. Runs of the CI
run's ff, -40 C deck (ngspice alone, the extracted netlist edited in a scratch folder, nothing
of it in the project) with one coupling capacitance of the extracted column removed at a time:

.. list-table::
   :header-rows: 1

   * - Capacitance removed
     - Peak link current
   * - none
     - 104.51 uA
   * - every capacitance from BL to a net other than VSS
     - 81.80 uA
   * - BL to TRIP (4.9 fF)
     - 89.71 uA
   * - BL to RBL (19.3 fF)
     - 102.41 uA
   * - between the data load's and the replica load's interleaved units (16 capacitances)
     - 104.47 uA
   * - BL to VREF, SL, VDDC, the front end's PRE or LOADB, or the latch's QBN, each alone
     - 104.5 to 105.3 uA

The replica's TRIP output swings the whole read supply when the replica bitline trips, and its
wire runs beside BL for 4.9 fF; that edge alone adds about 15 uA through the unblown cell.

Repair: in ``layout/sense_column.tcl`` the front-end block now runs BL between VSS tracks in
each of its channels and in its riser spine, as the latch's filtered inputs already were. The
re-extracted column has no capacitance left from BL to TRIP, PRE or LOADB, and BL's capacitance
to VSS rose from 23.9 to 46.1 fF, its whole wiring from 123.9 to 129.1 fF; the thirteen
schematic data columns and the two reference columns now carry 129 fF, the fixture's neighbours
158 fF (the reference columns had kept a 20 fF estimate until then). Runs of ``signoff sim
signoff/achene_trim.toml ... --corner X`` on commit b5202a2, every figure on the drawn column's
extracted netlist, with the old array loads and without device bypass (see "Where the run time goes, and device bypass"):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Before (CI run of commit 333cecb)
     - After
   * - ``column_read`` at ff, -40 and 85 C
     - 104.51 and 94.2 uA
     - 87.71 and 81.81 uA
   * - ``threshold`` at tt, -40 C (neighbours unblown, open; verify)
     - 6.47, 6.61; 15.43 kOhm
     - 6.47, 6.70; 15.63 kOhm
   * - ``threshold`` at tt, 85 C
     - 6.61, 6.84; 15.56 kOhm
     - 6.61, 6.84; 15.56 kOhm
   * - ``column_read`` at tt with the planted load fault (a scratch copy)
     - 150.8 and 137.4 uA
     - 136.82 and 126.05 uA, so read_current still fails with the fault

The fault's patch was made again on the repaired layout script (its hunk had moved two lines).
read_current and the load fault left ``signoff/pending``; the CI run named in the README gives
their figures at every corner.

A trial count in a variable ran one trial
-----------------------------------------

The shortened threshold searches first wrote ``repeat $trials``. ngspice reads a ``repeat``
count when it reads the control block, before ``set trials`` has run, so it printed "Undefined
number after command 'repeat', assume 1", every search ran one trial, and no search printed a
figure (``signoff sim ... threshold --corner tt``). The loop now repeats 7 times and skips the
trials beyond the search's own count; the next run gave 6.47 to 6.84 kOhm at tt.

The wake costs more than CI and the main job can give
-----------------------------------------------------

Every run below is ``signoff sim ... wake`` on the working tree with the drawn column in place,
in scratch copies where an option was changed; the times are the runs' CPU times from
``/usr/bin/time``, with two or three wakes sharing the machine.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - CPU time
   * - 1. Gear at trtol=1 (the landed setting), run ended once VALID is high
     - tt: 5.6818 us, 0.461 mA, every bit right
     - 31.5 min
   * - 2. Gear with ``xtrtol=7``
     - tt: 5.6821 us, every bit right. sf: eight ``time reversal`` errors at 2.6, 3.2, 5.6
       and 6.2 us, each 0.76 ns before the sequencer's own time
     - 15.8 min (tt)
   * - 3. Gear with ``xtrtol=7``, the d_cosim output delay 3 ns in place of 1 ns
     - tt: 5.6841 us, every bit right. sf: no time reversal, but REF_ERR set and VALID low
     - 17.7 min (tt), 22.2 min (sf)
   * - 3b. As 3, and the input bridges' delay 0.1 ns in place of 1 ns
     - sf: no time reversal, REF_ERR set and VALID low
     - 21.7 min (sf)
   * - 4. Device bypass (``bypass=1``, under ``[spice]`` in ``signoff/achene_trim.toml``, so
       every bench of the macro takes it), gear at trtol=1 as in 1
     - sf: 5.68177 us, 0.514 mA, every bit right (commit b5202a2's loads). tt, with the
       reference columns' 129 fF: 5.6818 us, 0.4614 mA, every bit right
     - 28.5 min (sf), 27.7 min (tt), two or three runs sharing the machine. Dropped: in CI
       bypass made the access bench misread at fs, -40 C (next section)
   * - 5. As 4 with ``xtrtol=7`` at sf, reference columns at 129 fF (scratch copies of the run
       folder); d_cosim output delay 1 ns, and 3 ns
     - 1 ns: four ``time reversal`` errors at 2.6 and 3.2 us, REF_ERR set, VALID low. 3 ns: no
       reversal, REF_ERR set, VALID low, as in attempt 3; the heavier reference bitlines did not
       change it
     - 15.5 min (3 ns)

The source of d_cosim (ngspice) shows how the reversals of attempt 2 can arise: when the
sequencer answers a clock edge more than its output delay (1 ns) before the end of an accepted
step, d_cosim moves the step's end back to just after that answer, while the sequencer has
already run to the step's end. A 3 ns output delay removed the reversals in attempt 3, but the
sf wake at ``xtrtol=7`` then misread a reference bit with no co-simulation error at all, as the
trapezoidal tt wake did: at sf the step tolerance still decides a latch. The wake therefore stays
at trtol=1, and only the stop at VALID (about 1.3 us of 7.5 us) is kept. With the drawn column in
place each run is also slower: the ``column_read`` deck of the CI run below took 74 s with the
extracted column and 62 s with the schematic column put back (ngspice alone, two runs side by
side). So ``make wake`` takes about 32 minutes, over its 15-minute aim, and the five wakes took
186 minutes of run time in CI.

The whole CI run of commit 333cecb (clean clone, empty HOME) took 90.5 minutes: 89.6 for
``signoff/achene_trim.toml`` and 52 s for ``signoff/sense_column.toml``, double the 45-minute aim
and 24 minutes more than CI took for the landing before it (66.4 minutes). The five wakes took
35 to 39 minutes each and the threshold searches 13 to 15 minutes each, up from 9 to 11 minutes with four trials more on
the schematic column. Two further attempts had no effect or too little: the order of benches in
the configuration does not set when signoff starts them (it starts the runs of the locked rows
in the rows' order, so the 38-minute memory run started after 52 minutes; the configuration's
order was put back in commit 46d5235), and the threshold
searches after the first now take 5 and 6 trials from its result in place of 7 each (22 trials
to 18), about 18 percent of that bench.

Where the run time goes, and device bypass
------------------------------------------

``rusage all`` after the first 2.2 us of a tt wake (a scratch copy of the run folder with
signoff's start-up file, commit b5202a2) gave 590 s of analysis, 447 s of it loading the
matrix, that is evaluating the devices: about 3300 MOSFETs, 2450 of them thick-oxide, and most
of them idle in any one read (the program drivers, the unselected rows). 8311 time points were
tried and 2415 rejected; factoring and solving took 61 s, and expanding the netlist 10 s.
With ``.option bypass=1`` ngspice skips a device whose terminal voltages moved less than its
tolerances since its last evaluation. The same 2.2 us then took 460 s of analysis (load 316 s),
and the mean read-supply current over 0.5 to 2.2 us agreed to 2 ppm (-443.8008 against
-443.8014 uA). Runs of ``signoff sim`` with bypass against the same benches without it, each
with the drawn column's extracted netlist in its sense column:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Without bypass
     - With bypass
   * - ``column_read`` at ff, -40 and 85 C (commit b5202a2)
     - 87.7131 and 81.808 uA
     - 87.7082 and 81.810 uA
   * - ``threshold`` at tt, both temperatures (commit b5202a2)
     - 6.47106, 6.70066, 6.60943, 6.84394; verify 15.6292, 15.564 kOhm; 31.7 min of CPU
     - the same six figures to the printed digit; 20.0 min of CPU
   * - ``wake`` at sf (commit b5202a2)
     - 5.68176 us, every bit right (CI run of commit 333cecb)
     - 5.68177 us, 0.514 mA, every bit right; 28.5 min
   * - ``wake`` at tt (reference columns at 129 fF)
     - 5.6818 us, 0.461 mA, every bit right (CI run of commit 333cecb)
     - 5.6818 us, 0.4614 mA, every bit right; 27.7 min

The sf wake of attempt 5 (3 ns delay) was run once more with the reference columns' bitlines,
VREF, SAEN, the reference latches, Q14, Q15, the gated capture clock and DQ14, DQ15 saved. All
eighteen reference reads decided right: at SAEN the unblown reference bitline stood 418 to
426 mV below VREF and the 12 kOhm reference 220 to 237 mV above it, and both latch outputs were
right 20 ns later and at every capture edge. The error is in an output flip-flop: at 4350.5 ns,
on the falling edge of the gated clock, DQ15 fell from 1.62 V to 0 within one 0.3 ns step while
its D input (Q15) stayed at 1.62 V, and the sequencer's next boot read saw REF1 as 0. A
positive-edge flip-flop cannot change its output on a falling edge with D steady, so at
``xtrtol=7`` the step control lets a standard cell's internal latch settle to the wrong state.
The sense path itself held its decisions at the looser step. A next attempt has to keep the
flip-flops' clock edges resolved without holding the whole wake to small steps.

Commit 8fc4974 set bypass for every bench of the macro, and its CI run (clean clone, empty
HOME) took 63.9 minutes in place of 90.5. But ``access`` at fs and -40 C printed no access time:
seven DOUT bits did not change after the third read's address. A scratch copy of that run's
folder, run again with bypass and once without it (the only change), showed the cause: with
bypass the gated capture clock pulsed at seven edges where the clock gate (the kit's
``dlclkp_2``) was closed, at 200, 400, 600, 1100, 1300, 1800 and 2000 ns, so the flip-flops took
the reset latches' zeros between reads; without bypass it pulsed only at the three capture
edges, and the run gave 399.985 ns of access time and 105.142 ns of hold margin. The gate's
latch changes state through small voltage moves that bypass skips. Like the looser step of
attempt 5, bypass breaks a standard cell of the capture path, not the sense path, and it changed
a decision, so it is not used: the configuration has no ``[spice]`` options again. On the final
tree, without bypass and with the reference columns at 129 fF, ``signoff sim ... wake --corner
tt`` gave 5.68179 us, 0.4614 mA and every bit right in 29.2 minutes, and ``access --corner fs``
399.99 and 399.96 ns with 105.14 and 105.79 ns of hold margin at -40 and 85 C. ``make wake``
therefore takes about 29 minutes and CI about 90 minutes (design review), both over their aims; the next attempt must keep the capture path's cells exact while the analog
part runs at a looser step or with bypass.

Reads of a sequence start three cycles apart
--------------------------------------------

The output flip-flops capture two edges after a read's launch. In READ and DRAIN the same edge
lowered EN, and within a wake it launched the next read, whose precharge resets the latches. At
tt a reference latch output fell 4.8 ns after the last capture of a wake, most of it logic and
co-simulation delay. A read now keeps EN, VSEL, its tap and its row line through the capture,
and the next read launches one edge later, so the latches hold for a whole cycle after the
capture. A wake with tap 0 passing takes 57 cycles in place of 39. The tt wake gave 5.68 us,
0.446 mA of mean boot current and every bit right (``signoff sim ... wake --corner tt``), and
``access`` at ff gave a hold margin of 104.5 ns with 399.9 ns of access time (``signoff sim ...
access --corner ff``).

The program path has estimated wire resistance
----------------------------------------------

The program and ``vddc_loss`` benches carry 15 to 19 mA through the row line, SL, the VPP feed
and the deep n-well, and had capacitors only. Resistances estimated from the kit's sheet values
(0.125 Ohm/sq for metal 1 and 2, 2.2 kOhm/sq for the deep n-well) are now in the path: 16 Ohm on
each WWLb line, 10 Ohm on SL, 3 Ohm on the VPP feed and 220 Ohm from each cell's deep n-well to
the column's n-well ring, beyond the NPN model's own 62 Ohm collector resistance. The tt program
current is 15.3 mA, of which 9.5 mA comes from SL (``signoff sim ... program --corner tt``).
The deep n-well resistance is the largest of these and the least certain, and it will be taken
from the drawn column once that is extracted.

The verify threshold was below 12 kOhm at ff
--------------------------------------------

The verify tap sat at 7/31 of the divider string, 0.226 VDDR, which the plan's estimate put at
12.5 to 17.4 kOhm. The CI run of commit 89ca488 gave 11.60 to 14.28 kOhm, below the stretch
limit of 12 kOhm at ff at both temperatures. The plan's estimate of 18.7 kOhm at ss and 85 C for
a tap near 0.25 VDDR was higher than the simulated thresholds, which move by about 1.23 from the
lowest corner to the highest, inside the limits' ratio of 1.5. The tap, and the fast copy's
matching switch, moved one unit up to 8/31 (0.258 VDDR), which raises every verify threshold by
about 19 percent. At ff it gave 14.28 kOhm at -40 and 85 C (``signoff sim ... threshold --corner
ff``), with the normal threshold at 5.70 to 6.07 kOhm. The other corners are in the CI run
below.

The drawn sense column
----------------------

``layout/sense_column.tcl`` draws the sense column with the kit's Magic device procedures and
straight wires: the sixteen fuse cells and their bitline, the replica bitline with its sixteen
cells, both front ends with their loads, the latch and its down-shifter, and the divider. The
bitline loads are eight unit resistors interleaved ABBA with the replica's, with a dummy at each
end. The latch's input pair is four fingers a side in one diffusion (AABBBBAA) with dummies,
and its input filters have dummy resistors too. The divider's 31 units carry a dummy at each
end, and the sections below the normal and verify taps sit symmetric about the string's centre.
The block is 175.3 x 279.7 um. ``signoff run signoff/sense_column.toml`` passes KLayout's and
Magic's DRC and LVS, and the extracted column's read threshold was within its 5 to 10 kOhm at
the tap that its own calibration chose, tap 1 at every corner: 5.67 to 7.46 kOhm over tt, ss and
ff at -40 and 85 C, 5.67 and 5.85 kOhm at ff, in the CI run of commit 8fc4974. (This section
first gave 5.61 and 5.79 kOhm at ff from a run that it did not name; those figures are
withdrawn.) The column as now drawn is in "The program path as drawn".

Each column had two deep n-wells, not one, until the NPNs were removed ("The program path as
drawn"). With the kit's ``npn_05v5`` in the same deep n-well as
the cell transistors, the GDS that Magic writes marks the whole well as the NPN's, the shared
p-well becomes the NPN's base on read-back, and the sixteen channel transistors extract with
their body on VSS. The sixteen NPNs therefore sit in a second deep n-well on VPP, 6.3 um away,
with each base wired to SL and each emitter to its cell's link end.

The first drawn latch read 9.0 to 10.8 kOhm, over the limit at ss and 85 C. The extracted
netlist showed 6.6 fF from INNF to OUTB with almost none from INPF to OUTA, and 6.5 fF from
LATCHQ to OUTA, so the regenerating outputs fed back into one filtered input: with a 7 kOhm
link the bitline was 19 mV above VREF at SAEN and the latch still read 0. INPF, INNF, OUTA, OUTB,
X1 and X2 now run between VSS shield tracks, and the mirrored couplings agree within 0.8 fF.
The threshold then came within 3 percent of the schematic's.

The extracted bitline carries 124 fF of wiring and the replica 95 fF, where the array's
schematic columns carried a 20 fF estimate.

The drawn column in the macro's benches
---------------------------------------

``signoff/achene_trim.toml`` lists the sense column as a cell with its layout, so every bench
that holds it (the column fixture and the whole macro) simulates its extracted netlist, and
``read_current``, ``read_threshold`` and ``access_time`` are extracted figures. The sense
column's own wire estimates (20 fF on BL0 and on RBL) are gone. The thirteen schematic data
columns of the array now carry the drawn column's extracted bitline wiring, 124 fF each, and
the fixture's fifteen neighbour columns, which hold only rows 0 and 1, carry 154 fF: the same
wiring and the drains of the fourteen cells left out. The two reference columns kept their
20 fF estimate by an oversight until the repair in "The extracted read current is over 100 uA
at ff"; they now carry the same extracted wiring as the data columns (129 fF after that repair,
158 fF on the fixture's neighbours), since calibration on a lighter reference bitline would choose its tap for a
bitline that settles faster than the data columns'.

Extraction renumbers the drawn column's devices, so no bench probes inside it:

- ``column_read`` takes the link current from ``rgap0``, the link's programmed part in series
  with it; the node between them holds only wiring capacitance.
- ``memory`` takes column 0's link currents from ``rgap_r_0`` in the same way.
- ``mismatch`` reads column 0's latch at the column's port Q, after its down-shifter, against
  half the core supply.

The planted load fault was a slip in the ``bl_frontend`` schematic. With the column drawn, a
schematic slip alone no longer reaches the simulated column, so the patch now makes the same
slip in both views, the schematic and the layout script's load strings (data and replica), and
the two still match. ``signoff extract`` on the patched copy matched, and ``signoff sim ...
column_read --corner tt`` there read 150.8 and 137.4 uA at -40 and 85 C, so read_current
fails as it should.

In the CI run of commit 333cecb every row held on the extracted column except read_current,
104.51 uA at ff and -40 C (next below it 94.2 uA at ff and 85 C); the next section has its cause.
Earlier figures of single benches at tt on the same tree (``signoff sim``):
read current 83.2 and 74.6 uA at -40 and 85 C; read threshold 6.47 to 6.84 kOhm with the
neighbours unblown and open; verify threshold 15.43 and 15.56 kOhm; the wake 5.68 us, 0.461 mA
and no bit error. ``mismatch`` at ss without mismatch read every column with 164.6 mV of
bitline margin.

Crossing corners
----------------

``make crossings`` runs the shortest bench of each block at seven crossings of the
specification's ranges (``crossings/achene_trim_crossings.toml``), at each corner's own
temperature. Its run on the tree of commit 5bd80d2, on the drawn column's extracted netlist
with its shielded bitline and with the drawn program path, took 16.6 minutes (993 s) on eight
cores and ended ``SIGNOFF PASS``: every binding row held, and the stretch row program_current was
missed at two crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read current (uA)
     - Read threshold (kOhm)
     - Verify threshold (kOhm)
     - Access (ns)
     - Setup, hold (ns)
     - Program (mA)
   * - ss, 3.6 V, 1.98 V core, -40 C
     - 65.97
     - 7.30 to 7.53
     - 17.11
     - 403.95
     - 79.8, 107.3
     - 10.65
   * - ss, 3.0 V, 1.62 V core, 85 C
     - 50.96
     - 7.15 to 7.58
     - 16.50
     - 403.95
     - 28.4, 108.7
     - 9.29, missed
   * - ff, 3.0 V, 1.62 V core, 85 C
     - 66.15
     - 5.88 to 6.06
     - 14.18
     - 403.95
     - 67.9, 107.9
     - 12.81
   * - ss transistors, low resistors, 3.0 V, -40 C
     - 72.08
     - 5.51 to 5.68
     - 13.29
     - 403.95
     - 75.0, 108.2
     - 14.27
   * - ff transistors, high resistors, 3.6 V, 85 C
     - 60.62
     - 7.80 to 8.04
     - 17.73
     - 403.95
     - 70.3, 107.3
     - 9.66, missed
   * - sf, 3.0 V, 1.62 V core, -40 C
     - 61.11
     - 6.55 to 6.76
     - 15.80
     - 403.95
     - 78.8, 107.8
     - 12.52
   * - fs, 3.6 V, 1.98 V core, 85 C
     - 69.70
     - 6.70 to 7.01
     - 15.92
     - 403.95
     - 68.4, 107.6
     - 10.85

Every binding limit holds at every crossing. The lowest read threshold, 5.51 kOhm, comes with
ss transistors and low resistors, where the channel is at its highest and the load at its
lowest, and the stretch verify threshold stays inside 12 to 18 kOhm at every crossing (13.29
to 17.73 kOhm). The threshold search steps by about 2 percent.

The program current falls below 10 mA where the resistors are high and hot: 9.29 mA at ss and
85 C and 9.66 mA with ff transistors and high resistors at 85 C. The locked corners hold the
high resistors only at -40 C (10.65 mA), where the junction drop is highest but the contacts,
the poly and the p-well, whose coefficients are all positive, are lowest; hot, the path's
resistance grows by more than the junction drop falls. This is written down here as a miss of
the stretch row outside the locked corners; closing it needs the path shorter by about 25 Ohm
at 85 C, which the cell's pitch leaves to the p-well side and the heads (see "The program path
as drawn"), and is not done in this change.

The earlier run of these crossings, on schematics on the working tree that became the commit
after 0d61b83, gave 52.1 to 74.0 uA of read current, 5.35 to 8.17 kOhm of read threshold, 13.26
to 18.10 kOhm of verify threshold and 13.4 to 16.5 mA of program current
through the NPN path without the heads.

The column's calibration compared a vector of an earlier plot
-------------------------------------------------------------

The first ``sense_read`` deck measured the unblown read, ran the 12 kOhm read and then compared
both measures. Every ``run`` opens a new plot, so the first measure was no longer visible, the
comparison failed at every tap, and the deck fell back to tap 7 (``signoff sim ...
sense_read --corner ss`` on the extracted column). The deck now keeps the first result in a
shell variable, as the threshold search does, and the same run calibrated to tap 1 at every
corner.

The capture flip-flops moved into the logic
-------------------------------------------

The notes above ("The wake costs more than CI and the main job can give" and "Where the run time
goes, and device bypass") trace every decision that changed with a looser step or with bypass to
a kit standard cell of the capture path at transistor level, the ``dfxtp_1`` flip-flops and the
``dlclkp_2`` clock gate, while the sense latches decided every read right. The sixteen output
flip-flops and their gating are therefore part of ``rtl/achene_logic.sv`` now: ``captured``
takes ``q`` on each clock edge while ``cap`` is high, DOUT and the sequencer's reference checks
read ``captured``, and the flow will synthesise them with the rest of the logic (an enable, not a
clock gate). Each down-shifted latch output drives the kit buffer that the flow places on a logic
input (``sky130_fd_sc_hd__buf_1`` with 5 fF for the flip-flop's D input and its wire, estimated),
at transistor level in ``spice/achene_trim.spice``, and the co-simulation's input bridge follows
that buffer. The column fixture and ``sense_read`` load each latch output in the same way.

The co-simulated logic answers 3 ns after an input, in place of 1 ns, which removed the time
reversals of attempt 2 at sf. DOUT now comes from the logic, 3 ns after its clock edge, so the
access time is about 4 ns longer and the wake ends 2.4 ns later than before.

``access`` now prints a setup margin beside its hold margin, and ``wake`` prints both at every
capture of the wake (``benches/capture_margins.py``). Setup runs from a received latch output
(the buffer's output, which the logic samples) entering the band within 10 % of the rail it is
captured at to the capture edge, and hold from the capture edge to its first exit from that band,
each the worst over the sixteen bits and every capture. A bit that stays in its band through a
read sets no setup figure, and one still outside its band at the edge gives a negative setup and
zero hold. The capture edges are the clock edges that end a cycle of the sequencer's capture
enable, which the co-simulation wrapper brings out for the benches only.

Runs of ``signoff sim signoff/achene_trim.toml BENCH --corner C`` on the tree of commit 8f6b5bb
(the bypass rows from copies of the decks with ``bypass=1`` added to the options line,
which the shipped decks then took), with four to six other runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Bench, corner, options
     - Figures
     - CPU time of the run
   * - ``wake`` tt, ``xtrtol=7``
     - 5.6842 us, 0.4606 mA, every bit right, setup 107.81 ns, hold 120.05 ns
     - 12.3 min
   * - ``wake`` tt, ``xtrtol=7``, bypass
     - 5.6842 us, 0.46053 mA, every bit right, setup 107.34 ns, hold 120.07 ns
     - 9.5 min
   * - ``wake`` sf, ``xtrtol=7``
     - 5.6842 us, 0.51394 mA, every bit right, setup 116.49 ns, hold 116.58 ns, no time reversal
     - 13.6 min
   * - ``wake`` sf, ``xtrtol=7``, bypass
     - 5.6842 us, 0.51396 mA, every bit right, setup 116.47 ns, hold 116.58 ns, no time reversal
     - 9.9 min
   * - ``access`` tt, ``xtrtol=7``, -40 and 85 C
     - 403.95 ns at both; setup 88.09 and 62.76 ns; hold 107.31 and 107.87 ns
     - 3.0 min a temperature
   * - ``access`` fs, ``xtrtol=7``, -40 and 85 C
     - 403.95 ns at both; setup 79.97 and 52.58 ns; hold 107.37 and 108.05 ns
     - 3.1 min a temperature
   * - ``access`` fs, 85 C, ``xtrtol=7``, bypass
     - 403.95 ns; setup 52.81 ns; hold 108.05 ns
     - 2.2 min
   * - ``access`` ff, 85 C, ``xtrtol=7``, bypass
     - 403.95 ns; setup 83.47 ns; hold 107.32 ns
     - 2.4 min
   * - ``powerdown`` ff, ``xtrtol=7``
     - 0.11219 uA (0.11219, 0.11091, 0.10537 uA in its three cases), VALID at 8.904 us
     - 14.4 min
   * - ``powerdown`` ff, ``xtrtol=7``, bypass
     - 0.11313 uA (0.11313, 0.1116, 0.10673 uA), VALID at 8.904 us
     - 10.2 min
   * - ``memory`` tt, ``xtrtol=7``, bypass
     - 6 links blown, none disturbed, every bit right, VALID
     - 16.1 min

Without standard cells in the capture path, bypass changed no decision and moved the figures by
at most 0.8 % (the power-down current) and 0.5 ns (a setup margin), so every whole-macro bench
runs with gear, KLU, ``xtrtol=7`` and bypass. Within the memory run the 25 us of programming
took about 7 minutes of the run and the wake after it about 9.

The CI run of commit 8f6b5bb took 32.8 minutes in place of 90.5, every built row met: each wake
took 7.7 to 8.4 CPU minutes, the memory run 12.6 and an access run 2.2 to 2.6 (design review,
"Run times"). ``make wake`` took 10.0 minutes on a fresh clone, the build included, and printed
the sequencer's first lines within about a minute and a half.

A cheaper threshold search
--------------------------

The column fixture loads each latch output with the core buffer of the macro in place of an
idle ``dfxtp_1``, which moved no figure: ``signoff sim ... threshold --corner tt`` with the old
search gave the same six thresholds to the printed digit as on commit b5202a2 (6.47106, 6.70066
and 15.6292 kOhm at -40 C, 6.60943, 6.84394 and 15.564 kOhm at 85 C), ``column_read --corner
ff`` 87.713 and 81.803 uA, and ``mismatch --corner ss --samples 0`` read every bit with
164.63 mV of margin.

The search then went from 18 trials to 12 with tighter starting brackets. The normal read
bisects 5 to 10 kOhm in 5 trials (a threshold outside it fails its row anyway, and the CI runs
read 5.6 to 7.7 kOhm), open neighbours take 0.98 to 1.1 times that result in 3 trials (they
raised it by 2 to 5 % in the runs below), and verify takes 2.1 to 2.65 times it in 4 trials
(verify over read was 2.2 to 2.5). The last brackets are 2.2, 1.5 and 1.5 %. The deck also
takes device bypass, which made the same twelve decisions at both temperatures as runs without
it at tt, ff and ss. Runs of ``signoff sim signoff/achene_trim.toml threshold`` (unblown
neighbours, open neighbours, verify, in kOhm), with four to six other runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Old search, -40 C
     - Old search, 85 C
     - New search with bypass, -40 C
     - New search with bypass, 85 C
   * - tt
     - 6.47106, 6.70066, 15.6292
     - 6.60943, 6.84394, 15.564
     - 6.55481, 6.65983, 15.5757
     - 6.55481, 6.85496, 15.5757
   * - ff
     - 5.69963, 5.82012, 13.9416
     - 5.69963, 5.98474, 14.1194
     - 5.63261, 5.80609, 13.9811
     - 5.75595, 6.01952, 14.0810
   * - ss
     - 7.19311, 7.34517, 16.7252
     - 7.04253, 7.39483, 16.375
     - 7.14807, 7.36822, 16.7404
     - 7.14807, 7.36822, 16.2606
   * - CPU time of a run
     - 8.5 to 9.8 min
     -
     - 4.1 to 5.1 min
     -

Every new figure lies within its search's last bracket of the old one (differences of -1.18 to
+1.50 %, -0.61 to +0.58 % and -0.70 to +0.28 % for the three searches). The read itself was not
shortened: fewer than 3 % of a trial's time points fall after 530 ns, and the decision is taken
where the logic would capture it.

Device bypass in the mismatch run
---------------------------------

``signoff sim signoff/achene_trim.toml mismatch --corner ss`` with all 30 samples, once without
bypass and once with ``bypass=1`` in the deck (the setting of commit 8f6b5bb), gave 0 read errors
in every sample both times, with 157.89 to 164.55 mV and 157.89 to 164.57 mV of bitline margin,
and no sample's margin moved by more than 0.05 mV. A run took 1.03 and 0.75 CPU minutes. The
mismatch deck therefore takes bypass; ``column_read`` keeps the fixture without it.

The step-tolerance check
------------------------

``make step-check`` runs the wake at every corner and the memory bench at tt twice: as shipped
(gear, KLU, ``xtrtol=7``, bypass) and with the step options removed from the decks (gear, KLU,
the trtol of 1 that XSPICE sets, no bypass, ``stepcheck/achene_trim_tight.toml``), then compares
every printed figure (``benches/step_check.py``). Its one run, on the tree of commit 8f6b5bb, took
42 minutes on eight cores with two other runs sharing them, and ended "every decision agrees":

.. list-table::
   :header-rows: 1

   * - Run
     - Shipped
     - trtol=1, no bypass
     - Run time, shipped and tight
   * - wake tt
     - 5.6842 us, 0.46053 mA, setup 107.34 ns, hold 120.07 ns
     - 5.6842 us, 0.46056 mA, setup 107.52 ns, hold 120.24 ns
     - 10.1 and 20.2 min
   * - wake ss
     - 5.6842 us, 0.38613 mA, setup 101.58 ns, hold 122.61 ns
     - 5.6842 us, 0.38603 mA, setup 101.39 ns, hold 122.73 ns
     - 10.1 and 21.3 min
   * - wake ff
     - 5.6842 us, 0.55593 mA, setup 112.03 ns, hold 118.14 ns
     - 5.6841 us, 0.55545 mA, setup 111.83 ns, hold 118.23 ns
     - 10.2 and 20.4 min
   * - wake sf
     - 5.6842 us, 0.51396 mA, setup 116.47 ns, hold 116.58 ns
     - 5.6842 us, 0.51369 mA, setup 116.30 ns, hold 116.73 ns
     - 10.4 and 21.4 min
   * - wake fs
     - 5.6842 us, 0.40842 mA, setup 97.23 ns, hold 124.16 ns
     - 5.6842 us, 0.40793 mA, setup 96.75 ns, hold 124.43 ns
     - 9.8 and 19.6 min
   * - memory tt
     - 6 blown, 0 disturbed, 0 bit errors
     - 6 blown, 0 disturbed, 0 bit errors
     - 14.9 and 27.0 min

Every wake read all 224 bits and both reference columns right, with VALID set, CAL_FAIL and
REF_ERR low and the same trim words, and no run reported a time reversal. The figures moved by
at most 0.12 % (boot current) and 0.5 ns (setup). Run times are wall times of each run from its
folder's write times, with eight runs sharing the cores.

Its run on the tree of commit 26dfc15 (the 17-row array with S and the loop; 87 minutes on eight
cores, the first 40 beside the full pattern and the repair record) ran the wake at the five
corners with and without 2 pF on every bitline (``signoff sim`` with every corner also runs the
late-tap point at each) and the memory bench at tt. In all ten wakes every decision agreed: the
same trim words, kept tap (1, and 2 or 3 with 2 pF), REPAIR, VALID, CAL_FAIL and REF_ERR, and
the same wake time to the printed digit (4.3842 us, and 4.5839 to 5.184 us with 2 pF). The boot
current moved by at most 0.083 %, the setup margin by at most 0.82 ns (86.055 to 85.240 ns, ss
with 2 pF) and the hold margin by at most 0.38 ns (59.692 to 59.317 ns, sf with 2 pF). The memory
bench's case 1 gave the same blown links, read-back rows, REPAIR and bit errors with both
settings; it took 11 minutes shipped and 24 at trtol=1 without bypass, the wakes 11 to 14 and 25
to 34. ``benches/step_check.py`` nevertheless ended with "decisions that disagree" and make with
exit 1, because case 2 of the memory bench ran only with the shipped settings: the tight
configuration lacked the row function_typical_reset that runs it. The row is now in
``stepcheck/achene_trim_tight.toml``; case 2 at trtol=1 was not run.

The program path as drawn
-------------------------

The review of commit 2d6808b found that the program path which the benches signed was not the
drawn one: the kit generator's link cell put one poly contact 1.9 um from each end of the body
(about 760 Ohm that the capacitance-only extraction drops), the drawn column held sixteen
``npn_05v5`` in a second deep n-well that no bench had, and the kit's NPN of that size is in
high injection at 15 mA, so most of the current came through MN1's own source junction anyway.
The path is now the one that the drawn cell has:

- Each link is a dog-bone drawn by ``layout/sense_column.tcl``: the marked 0.4 x 0.36 um body
  (the cell's R1) between two 1.69 um wide poly heads, each with six rows of five contacts, the
  nearest row 0.05 um from the body, and an li to metal 3 stack over the contacts.
- No cell, layout or bench holds an NPN. The program diode is MN1's source junction to the
  p-well on SL, with the same area and perimeter in the schematic and the extraction
  (as 1.8 um2, ps 12.6 um). MN1 is 6/0.5 um, so that the p+ tap butted against the source runs
  6 um along it, and the source is 0.3 um long with one contact column, the least spacing of a
  butted MV tap from an MV gate, so that the program current crosses little p-well.
- What extraction drops is carried as two named parts built from the kit's contact
  resistances, sheet resistances, width biases and temperature coefficients, so that they
  follow the resistor corner and temperature (``spice/link_series.spice``): ``link_series`` at
  every row port beside the programmed part, in the schematic array, the column fixture, the
  sense column's own bench and the program benches alike, and ``well_series`` between each column's SL driver and its SL line,
  since only the selected cell of a column conducts. Each is one resistor whose value is the
  network of the drawn contacts and sheets; see "The named parts as one resistor" below.
- The WWLb pull-down is 156/0.5 um in 24 fingers and the SL pull-up 480/0.5 um in 48 fingers;
  the row line is 2 um metal 2 strapped with metal 3 (6 Ohm to the far cell) and SL is 3 um
  metal 1 (3 Ohm).

The link path's resistance, from the drawn counts and the kit's values (res_typical at 27 C
and res_high at -40 C, each model's temperature terms about TNOM, 27 C, as ngspice applies them,
and the p-well's about 30 C as the kit writes them; the ss column leaves out the kit's ss poly
width bias):

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
     - tt, 27 C (Ohm)
     - ss, -40 C (Ohm)
   * - n+ source contacts
     - 17 in one column, 182 and 296.1 Ohm a contact
     - 10.71
     - 17.07
   * - source stack to the N1 plate
     - 16 mcons, 36 via1, 15 via2
     - 0.93
     - 1.71
   * - one head's contact rows
     - 6 rows of 5, 145.28 and 213.88 Ohm a contact: 29.1 and 37.9 Ohm a row, 10.0 and
       10.5 Ohm of poly between rows (48.2 and 53.5 Ohm/sq, 0.34 um at 1.69 - 0.056 um)
     - 12.81
     - 15.47
   * - poly from the body to a head's first row
     - 0.05 um at the body's 0.4 um width
     - 7.01
     - 7.34
   * - one head's stack
     - 25 mcons, 30 via1, 12 via2
     - 0.81
     - 1.48
   * - link path (source, its stack, two heads and their stacks)
     -
     - 52.89
     - 67.37
   * - p-well spreading
     - 3816 and 4120 Ohm/sq over a third of the 0.3 um source, 6 um wide
     - 62.93
     - 54.13
   * - p+ tap
     - three columns of 17 contacts (600 and 789 Ohm each), the first 0.215 um of HV p+ from
       the butted edge, 0.34 um between columns
     - 23.30
     - 27.12
   * - p-well side (spreading, tap and its 32 mcons and 54 via1)
     -
     - 86.61
     - 81.98
   * - link body (R1, for comparison)
     - 0.4 x 0.36 um
     - 50.44
     - 52.88

A head's rows form a ladder: a far row is reached through the poly between rows, so the six
rows act like about 2.3 rows in parallel. An endless head would give 12.78 Ohm at tt against
the drawn 12.81 Ohm, so more rows would gain nothing; a head's width is set by the cell pitch
and the drain beside it. The gap at the body's
width overstates the first 0.05 um, and the sideways spread to a row's outer contacts is left
out, which understates it; the two are of the same order. The metal plates and straps between
the stacks add under 0.2 Ohm in all and are left out. The program bench's printout gives the
same parts from the simulation: 52.9 Ohm of link path and 86.6 Ohm of p-well side at tt, 69.6
and 82.5 Ohm at ss and -40 C, where the kit's ss poly width bias adds the 2.2 Ohm over the
figure above.

The p-well spreading is the least certain term. It assumes that the current enters the
junction evenly over the source's bottom, so that it crosses on average a third of the source
length of p-well. The drop along that path forward-biases the junction hardest at the butted
edge, and the butted sidewall itself has no p-well in its path, so the current crowds there and
the real drop is smaller. The kit has no model of this and no device simulation was run, so the
even-injection figure stands as the bound that the budget uses.

The 3.9 V budget at ss and -40 C on the schematic program path, from ``program.sp``'s printout in
``signoff sim signoff/achene_trim.toml program --corner ss,tt,ff,sf,fs`` on the tree of this
change, with the parts as one resistor each:

.. list-table::
   :header-rows: 1

   * - Term
     - Drop (V)
     - Resistance at 10.654 mA (Ohm)
   * - SL pull-up
     - 0.126
     - 11.8
   * - SL line
     - 0.032
     - 3.0
   * - p-well side (``well_series``)
     - 0.878
     - 82.5
   * - junction (MN1's source)
     - 1.308
     -
   * - link body
     - 0.625
     - 58.7
   * - link path (``link_series``)
     - 0.741
     - 69.6
   * - row line
     - 0.064
     - 6.0
   * - WWLb pull-down (VDS)
     - 0.125
     - 11.7
   * - sum
     - 3.900
     -

The program current is 10.65 mA at ss and -40 C, 11.62 at tt, 12.81 at ff and 85 C, 12.52 at sf
and 10.85 at fs, all from SL (no current from VPP, since no bench holds a device between the
deep n-well and a cell), and every unselected link carries at most 6.8 uA during the pulse. The
row program_current (10 to 30 mA) is met at every corner.

The plan's budget also asks for the WWLb pull-down in saturation, so that it, not the path, sets
the current. That is not reached. Its VDSAT at VGS = 3.9 V is 0.91 V at ss and -40 C, and the
fixed drops of the path leave it 0.125 V. Saturation would need another 0.78 V, about 73 Ohm
less at 10.7 mA, out of a path in which the link body (the specification's link), the junction
(1.31 V) and the p-well's even-injection bound are set, and the heads gain nothing from more
rows (the ladders above). A gate drive below VPP would lower
VDSAT but also the current, since the path leaves no headroom. So the current is set by the
series path and follows its corners, 10.65 to 12.81 mA, inside the 10 to 30 mA row with the
30 mA end far away; the pull-down is a switch with 11.7 to 16.0 Ohm.

Three attempts at the budget, each a ``signoff sim ... program`` run at the five corners:

1. Without the NPN, with the WWLb pull-down and SL pull-up three times their earlier width,
   wires of 3 and 6 Ohm and placeholder contact counts (24 poly contacts a head, 22 source and
   33 tap contacts, a 0.29 um source across 4 um): 9.58 mA at ss, 9.66 at fs, 10.43 to 11.32
   elsewhere. The pull-down's VDS was 0.11 to 0.18 V against a VDSAT near 0.9 V.
2. The drawn 4 um cell with a 0.63 um source and two contact columns would have doubled the
   spreading. A source run 1.0 um past each end of the channel to lengthen the butted edge
   failed the kit's MV butted-tap rules (a butting tap at least 0.7 um long and 0.3 um from an MV
   gate, an HV implant at least 0.7 um wide), so the channel became 6 um with a 0.3 um source,
   and the counts and the heads' ladders were taken from the drawn cell: 10.34 mA at ss, 10.59 at
   fs, 11.33 to 12.61 elsewhere.
3. Heads widened from 1.35 to 1.69 um, five contacts a row: 10.66 mA at ss, 10.85 at fs, 11.62
   to 12.80 elsewhere. With the parts as one resistor each (below) the same run gave 10.654,
   11.622, 12.806, 12.521 and 10.850 mA at ss, tt, ff, sf and fs, the figures above.

The wider channel lowers MN1's on-resistance in read by a third. Both reference columns use the
same cell, so the calibrated threshold moves little: the drawn column alone reads 6.57 and
6.72 kOhm at tt, 7.31 and 7.46 kOhm at ss and 5.67 and 5.85 kOhm at ff (-40 and 85 C), where
commit 8f6b5bb's CI run gave 5.67 to 7.46 kOhm (``signoff run signoff/sense_column.toml`` on
the tree of this change, ``SIGNOFF PASS``: zero DRC errors in both decks and an LVS match). The
column is 175.28 x 282.96 um, against 175.3 x 279.7 um at commit 2d6808b: the same width
without the second deep n-well, and 3.3 um taller.

Two slips of the layout script on the way
-----------------------------------------

- The wider channel moved each row's RWL wire from 2.275 to 3.275 um above the row's centre,
  but the replica's word-line straps and the data column's row-port stubs, drawn elsewhere in
  the script, stayed at 2.275 um. LVS found 32 more nets in the layout and ports RWL0 to RWL15
  each one gate short; the straps, stubs and labels now follow the cell's offset, and the
  replica's VSS strap runs 1 um higher to reach the top row.
- The VSS tracks that now guard INP and INN widen the latch's riser spine by 1.6 um, which put
  two of the latch's port risers 0.08 um from two of the divider's on metal 4 (40 Magic and six
  KLayout spacing errors). The divider moved 1.6 um right, keeping its risers where they sat
  beside the latch's before.

Bitline and VREF couplings
--------------------------

The column bus runs VSS, BL, VSS, VREF, VSS, with RBL between the two supplies and SAEN and TRIP
two tracks or more away. Extraction still gave 15.3 fF from BL to VREF, all of it inside the
latch, where INP and INN ran side by side. The latch now runs INP and INN between VSS tracks as
well as their filtered copies, and the extracted BL couples 0.90 fF to VREF and 1.13 fF to RBL,
with 147.5 fF on BL in all (94.9 fF to VSS, 6.5 fF to SL, 1.74 fF to each cell's source node);
VREF carries 341.1 fF, 317.7 fF of it to VSS, and under 0.3 fF to SAEN (``signoff run
signoff/sense_column.toml`` on the tree of this change, its extracted netlist). The array's
thirteen schematic data columns and two reference columns carry 0.9 fF from each bitline to
VREF and 146.6 fF to VSS; the fixture's fifteen neighbours carry 0.9 fF to VREF and 190 fF to
ground, the second with the drains of the fourteen cells left out (about 3.1 fF each from the
6 um cell's junction areas). The threshold bench searches once with every neighbour's link
unblown and once with every neighbour open, so that the neighbours' bitlines rise and pull on
VREF, and the row judges both:

.. list-table::
   :header-rows: 1

   * - Corner
     - Neighbours unblown (kOhm)
     - Neighbours open (kOhm)
     - Verify (kOhm)
   * - tt, -40 C
     - 6.555
     - 6.757
     - 15.804
   * - tt, 85 C
     - 6.698
     - 7.005
     - 15.687
   * - ff, -40 C
     - 5.756
     - 5.933
     - 14.287
   * - ff, 85 C
     - 5.882
     - 6.151
     - 14.389

(``signoff sim signoff/achene_trim.toml threshold --corner tt,ff`` on the tree of this change,
the column fixture with the drawn column's extracted netlist.)

The named parts as one resistor
-------------------------------

The first cut of ``link_series`` and ``well_series`` (commit 962a5e8) was the drawn network
itself, one kit element per contact array, stack and sheet, with the heads as ladders of six
contact rows. That put 24 nodes into each of the 224 row ports of the whole macro, and the
memory bench at tt took 28.2 CPU minutes, against 12.6 in the CI run of commit 8f6b5bb, which
would have taken CI past 45 minutes. A second cut wrote each part as one resistor whose value
held ``temper`` in its expression; ngspice evaluates such an expression at every iteration, and
the program bench at tt took 214 s against the network's 104 s.

Each part is now one resistor with the kit's own temperature coefficients, and no expression
holds ``temper``. Resistors in series, each with coefficients ai and bi about TNOM, are exactly
one resistor of the sum with tc1 = sum(Ri ai) / sum(Ri) and tc2 = sum(Ri bi) / sum(Ri). A ladder
of contacts q and sheet r is homogeneous of degree 1 in q and r, so by Euler's theorem it splits
into a contact share q dL/dq and a sheet share r dL/dr, each with its own coefficients: exact at
TNOM and to first order in the shift of q / r with temperature. ngspice ignores the ``tref`` of
the kit's contact models and takes TNOM (27 C), as the kit's elements do; the isolated p-well's
coefficients, which the kit writes about 30 C, are moved to TNOM exactly.

A deck that fed 10 mA into the network of commit 962a5e8 and into the single resistor, at
each corner's temperature, gave for the link path 52.887 and 52.886 Ohm at tt, 69.558 and
69.573 at ss, 33.884 and 33.883 at ff, 49.168 and 49.179 at sf and 55.244 and 55.243 at fs, and
for the p-well side 86.60 and 86.61, 82.36 and 82.45, 90.12 and 90.06, 72.63 and 72.64, and
102.46 and 102.47 Ohm: at most 0.12 % apart, the largest from the HV p+ sheet's width bias,
which the single resistor leaves out. The program bench at tt took 63 s, and its currents moved
by under 0.1 % from the network's (10.659 to 10.654 mA at ss).

The memory and VDDC-loss benches on the drawn program path
----------------------------------------------------------

``signoff sim signoff/achene_trim.toml memory --corner tt`` on the tree of this change (whole
macro with the extracted column; the program path is schematic) blew all
six links inside the bench's blow criterion (10 to 30 mA for 1 us) with no other link disturbed,
and the wake after it read every bit right: function_typical is met, as in the CI run of commit
5bd80d2. ``vddc_loss`` at ss, tt and ff on the tree of commit 962a5e8 kept every unselected link
at 5.2 to 7.3 uA while VDDC fell over 1 us, 10 us or 1 ms (vddc_loss_disturb, at most 100 uA),
and the CI run of commit 5bd80d2 gave 5.15 to 7.35 uA.

The run on the tree of commit 962a5e8 also took 30 mismatch samples (1 ms fall) at each of the
three corners, where the CI runs them at tt only. They put the program current at 10.22 to 13.08 mA at
tt, 9.25 to 12.15 mA at ss and -40 C and 11.35 to 14.28 mA at ff and 85 C, with a sigma of about
0.73 mA: the kit's mismatch of the link body (0.144 um2) and of the drivers moves the current by
about 7 %. The specification's program_current is a nominal figure and is met at every corner;
with mismatch a cell at ss and -40 C can fall below 10 mA. This is written down here and is for
the datasheet to state.

The bit-error model
-------------------

The model (``model/fuse_read.py``) holds a read column in eight numbers and gives its normal-read
threshold and bit-error rate from three parts. The bitline charges from 0 V through the load
RL towards the divider of RL and the cell's path Rp, with the time constant of its capacitance
C and RL in parallel with Rp, until SAEN:

    V(t) = VDDR Rp / (RL + Rp) (1 - exp(-t / tau)),   tau = C RL Rp / (RL + Rp)

A blown link reads 1 when V at SAEN exceeds VREF at SAEN by the latch's mean offset. The
threshold is the link resistance where the two meet, found by bisection, and a link of
resistance R is read wrong with the probability Phi(-margin / sigma), where sigma joins the
latch's mismatch spread and its noise estimate. The error rate of a population is that
probability averaged over a log-normal density of R.

The model bench (``model/bench.py``, command bench ``model``) makes every parameter at the corner
that sign-off gives, from the header and the cells that it lists:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Parameter
     - Block run
     - Deck
   * - k, VREF at SAEN
     - divider operating point, then a read's VREF from power-down with the fast copy, read at
       each tap's SAEN time
     - ``divider.sp``, ``reference.sp``
   * - RL
     - bitline front end with the load on and BL held at VREF
     - ``load.sp``
   * - cell path
     - unblown cell, its link series part and the 50 Ohm row return, BL held at VREF
     - ``cell.sp``
   * - C
     - front end, 16 cells, the latch input and the drawn column's extracted BL wiring, charged
       with the link open; C is tau over RL parallel to the path
     - ``bitline.sp``
   * - SAEN times
     - replica bitline and delay line at each tap, SAEN loaded by one latch
     - ``timing.sp``
   * - offset
     - the drawn column's latch, BL from a source of the bitline's resistance at the threshold
       and VREF from the column's own divider, bisected to 0.12 mV
     - ``latch_column.sp``
   * - offset spread
     - latch block with the same source impedances, ten fixed-seed samples of the kit's mismatch
     - ``latch.sp``
   * - noise
     - ``.noise`` of the two filtered latch inputs with the bitline at the threshold, Sparse
       solver; an estimate
     - ``noise.sp``

The model calibrates as the sequencer does: the first tap whose read of an unblown link gives 0
and of a 12 kOhm link gives 1, plus one. The bench then runs the sense column's own threshold
search (``benches/sense_read.sp``, on the extracted column at the same corner) and prints
``rth_error_pct``, the model's threshold against it, for the locked row model_agreement.

The first cuts missed by as much as the row allows. At tt with ``signoff sim`` on the tree of
this change:

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Model
     - Model threshold
     - Error against 6.644 kOhm
   * - 1
     - settled VREF, latch offset from ideal 1 kOhm sources
     - 7.260 kOhm
     - 9.3 %
   * - 2
     - VREF at SAEN (0.4195 V, 4 mV short of settled), latch offset with its inputs' impedances
       (-2.3 mV)
     - 7.079 kOhm
     - 6.5 %
   * - 3
     - offset taken in the drawn column (-20.4 mV)
     - 6.701 kOhm
     - 0.86 %

The third attempt found a layout effect, not a model one. The same read of the same
7 kOhm link, with the schematic sense column in place of the extracted one, puts the threshold
between 6.90 and 7.05 kOhm, and the extracted column between 6.60 and 6.75 kOhm. At SAEN the
extracted column's filtered latch inputs were 0.8 mV apart with INP the lower, and the latch
still read 1. The drawn latch therefore carries about 18 mV of systematic offset that the
schematic latch does not (-20.4 mV against -2.3 mV with the same source impedances). It lowers
the threshold by about 6 % and leaves it inside 5 to 10 kOhm at every corner, so it is recorded
here and not changed in this release. Its source in the drawn latch (an input or SAEN wire that
couples more to one side) has not been found.

The first mismatch samples of the latch all gave the same offset, 5.51 mV. Each sample's deck
set its own ``.option seed`` after the header, but ngspice keeps the first seed option of a deck,
and the header carries one. The sample's seed now goes ahead of the header's include, and the
kit's mismatch switch (``MC_MM_SWITCH``) after it; the ten samples then spread over 7.4 to 8.6 mV
(CI run of commit 3b2dde3).

The model takes the kit's fully-on nfet_g5v0d10v5 out of the noise deck and puts a resistor of
the cell path's value in its place, because the kit gives that device negative thermal noise.
The estimate covers the bitline and VREF networks that the latch samples (0.23 to 0.32 mV rms).
The input pair's own noise during the latch's integration is not in it, since ngspice's
``.noise`` has no operating point inside a clocked decision. The spread of the latch offset
(7.4 to 8.6 mV over ten samples) is some 25 times the noise estimate, so the error rates rest on
the offset.

The post-program distribution is an assumption of this model. Neither reference gives figures
for a poly eFuse: "Design of an NMOS-Diode eFuse OTP Memory IP for CMOS Image Sensors" gives only
simulated sensing resistances (Table 6) and read currents (Table 7), and "The resistance
characterization of OTP device using anti-fuse MOS capacitor after programming" (Section 2)
shows the tail of an antifuse's post-program resistance without a parametric form. The model
takes blown links as a log-normal body with a median of 100 kOhm and a sigma of 0.5 in ln R,
with a low tail of weight 1e-4 around 12 kOhm (sigma 0.2) for links that pass the verify read
with little margin and drift down, and unblown links as a log-normal around 53 Ohm (sigma 0.32,
about the kit's area mismatch of the 0.4 by 0.36 um link). The project's own rows hold the
error rate of a blown link at exactly 12 kOhm (``model.ber_weakest``, at most 1e-9) and over
the stated distribution (``model.ber_tail``, at most 1e-5, which keeps 99.9 % of parts with 112
blown bits free of a bit error).

The model's verify threshold (``rth_verify_model_kohm``) is printed only. It takes the latch
offset of the normal read, and it reads 10 to 12 % above the threshold bench's verify figure,
which has sixteen columns on VREF.

The sequencer through the flow
------------------------------

``flow/run.sh`` runs the stock OpenROAD-flow-scripts on sky130hd with ``flow/config.mk`` and
``flow/constraint.sdc``, repairs at the slow and fast corners, and then times the routed design
with one corner loaded at a time (``flow/timing.tcl``), with the SPEF that the flow extracted
and a 5 % derate. The sequencer has 363 flip-flops and 1463 signal cells on 35,655 um2 of core.
Two things went wrong on the way:

- The flow read the SDC's 100 ns period as 100 ps for ABC, so synthesis optimised for a clock a
  thousand times too fast. ``ABC_CLOCK_PERIOD_IN_PS = 100000`` gives it the real period.
- The first routed design kept 67 met3 spacing violations, every one between a pin on the right
  edge and the via stacks of the met4 straps 1 um inside the core. A core margin of 4 um keeps
  the pins clear, and the router then ended with none.

The q inputs take the capture rows' guarantees as their budget (at most 80 ns after the edge,
at least 50 ns after the next). The outputs to the analog blocks must switch within 5 ns of
their launching edge (an output delay of 95 ns), because the worst capture setup in the access
bench, 28.4 ns, is only 8.4 ns above the 20 ns that the q budget takes. PCG and LOAD also switch
on the falling edge and are held to 5 ns of both edges. The requirement of WAKE, RD and PGM at
the pins is timed with their input delay at zero, so setup is the period less the slack and hold
is the negative hold slack.

Long records: the full pattern and the tail sweeps
--------------------------------------------------

``make full-pattern`` programs and reads back ``tests/cases/full_pattern.txt``, seven ones in
every row (112 ones and 112 zeros), at tt through ``records/full_pattern.toml``. One transient
of all 120 operations would take many CPU hours, so the pattern runs in eight parts of two
rows. Each part is the memory bench with its own links and stimulus: it starts with the rows
before it at 12 kOhm in every blown link, programs the ones of its two rows and one DIN = 0
operation with the 10-cycle pulse, sets every link that met the blow criterion to 12 kOhm, and
wakes. The last part therefore reads the whole pattern. The run on commit 3b2dde3 (three parts
at a time beside the tail sweep, 99 minutes of wall time) ended ``SIGNOFF PASS``: every part blew
its 14 links inside the criterion (10 to 30 mA for the whole pulse, every other link below
100 uA), disturbed no other link, and its wake read every programmed row and the unprogrammed
rows without a bit error, with VALID high and neither CAL_FAIL nor REF_ERR.

The target now drives the memory bench's tester with single pulses on the 17-row array with the
spare column. Its run on the tree of commit 26dfc15 (``make full-pattern FULL_JOBS=8``, all eight
parts at once beside the repair record, 26 minutes of wall time and about 180 CPU minutes)
ended ``SIGNOFF PASS`` with 24 of 24 items: every part blew its 14 links inside the criterion,
each after one full pulse (peak 14.96 mA, one link 16.10 mA), no other link carried more than
100 uA, and each part's wake kept tap 1, found no repair code and read rows 0 to 15 of the
pattern so far with no bit error, VALID high and CAL_FAIL, REF_ERR and PGM_FAIL low.

``make tail-sweep`` reads row 0 of the column fixture (sixteen columns, each read from power-down
at tap 1, as the threshold bench does) with the link at fixed values over the tails of the
distributions: 50.44 Ohm to 3 kOhm for unblown links and 4 to 20 kOhm for blown ones, at the
five corners and at -40 and 85 C (``records/tail_sweep.toml``). After its read sequence moved
250 ns earlier (commit 26dfc15), only tt was run again (``signoff sim records/tail_sweep.toml
tail_sweep --corner tt``, 9.7 CPU minutes): every row met at -40 and 85 C, every latch output
settled to a rail, and the read changed from 0 to 1 between 7 and 8 kOhm at both temperatures,
beside the threshold bench's 7.15 to 7.64 kOhm at tt on the redrawn cell. The run on the tree of commit
3b2dde3 (one run at a time, 124 minutes of wall time beside the full pattern) ended
``SIGNOFF PASS``: every value up to 3 kOhm read 0 and every value from 12 kOhm read 1 at every
corner and temperature, and every latch output settled to a rail. The nearest cases were an
unblown 3 kOhm link at ff and -40 C (bitline 259 mV against VREF 456 mV at SAEN) and a 12 kOhm
link at ss and 85 C (528 mV against 365 mV). The decision changed between these values, set
beside the model's threshold from the model bench at the same corner (CI run of commit
3b2dde3, the sense column alone, at the corner's own temperature):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Tail sweep, read changes from 0 to 1 between
     - Model threshold
   * - tt
     - 6 and 7 kOhm at -40 and 85 C
     - 6.70 kOhm at 27 C
   * - ss
     - 7 and 8 kOhm at -40 and 85 C
     - 7.41 kOhm at -40 C
   * - ff
     - 5 and 6 kOhm at -40 and 85 C
     - 5.91 kOhm at 85 C
   * - sf
     - 6 and 7 kOhm at -40 and 85 C
     - 6.69 kOhm at -40 C
   * - fs
     - 6 and 7 kOhm at -40 and 85 C
     - 6.72 kOhm at 85 C

Every change falls where the model puts the threshold. The sweep runs without mismatch, so it
checks the model's threshold and not its error rates. With the latch's offset spread (about
8 mV, some 160 Ohm of link at tt) the values next to each threshold, such as 7 kOhm at tt, lie
one to two sigmas from it, and the model reads them wrong in a few percent of columns. The values
of the binding rows, 3 kOhm and 12 kOhm, lie about 20 sigmas or more away at every corner.

Run times of the CI run of commit 3b2dde3
-----------------------------------------

The CI run of commit 3b2dde3 (a clean clone with an empty HOME, eight cores) took 82.4 minutes:
80.8 for the macro's configuration, its three faults included, and 88 s for the sense column's.
Both ended ``SIGNOFF PASS``. The CPU time of each bench was sampled from its processes every
10 s; the model's and the flow's include their child processes.

.. list-table::
   :header-rows: 1
   :widths: 20 15 25 20

   * - Bench
     - Runs
     - CPU minutes a run
     - CPU minutes in all
   * - threshold
     - 10
     - 10.5 to 12.4
     - 114.6
   * - wake
     - 5
     - 17.7 to 20.1
     - 95.6
   * - vddc_loss
     - 45
     - 0.9 to 3.9
     - 72.8
   * - access
     - 10
     - 5.4 to 6.3
     - 57.6
   * - mismatch
     - 30
     - 1.4 to 2.0
     - 50.3
   * - column_read, with the load fault's reruns
     - 20
     - 1.1 to 2.0
     - 31.0
   * - memory
     - 1
     - 24.0
     - 24.0
   * - model, with the load fault's reruns
     - 10
     - 1.8 to 2.9
     - 23.2
   * - powerdown
     - 1
     - 19.0
     - 19.0
   * - flow
     - 1
     - 10.5
     - 10.5
   * - program
     - 5
     - 1.1 to 1.2
     - 5.8

The flow itself ran for 439 s of the flow bench. One tail-sweep run of ``make tail-sweep`` was
still running on one core during the first 35 minutes of this CI run. The model bench at each
corner gave the model's threshold within 0.86 to 1.71 % of the transistor search (tt 0.86, ss
1.43, ff 1.01, sf 1.71, fs 1.18 %), and the load fault's copy moved it to 11.8 to 12.5 % at
the five corners, where the row failed as it must.

Reads two cycles apart
----------------------

The reads of a wake now launch two cycles apart, each at the capture edge of the read before.
The next read's precharge starts on that edge and pulls the replica bitline down, so TRIP and the
selected tap fall within a few nanoseconds and would reset the latches before the output
flip-flops have held them long enough. The logic therefore drives a new strobe, HOLD, from a
falling-edge register: it rises in the middle of each read's second cycle, after SAEN has fired
at any tap, and falls at the falling edge where the next read's LOAD rises. In the SAEN delay the
enable gate became EN and (sel or HOLD and SAEN), so HOLD alone never fires SAEN but keeps it up
once it has fired. HOLD reaches that gate through one starved delay stage like those of the tap
line (about 6 ns at tt), so the latches reset a few nanoseconds after LOAD rises and before the
replica trips again. HOLD and LOAD leave the same falling-edge register through equal buffers and
up-shifters, so the hold margin is half a cycle plus read-domain delays and does not rest on the
logic's own delays. The latch's output stage holds its state while SAEN is high, with the input
pair off after its self-timed reset, so the bitline and VREF may swing through the precharge
underneath it.

The wake bench measures the hold margin at every capture of the wake, so each corner's run shows
that a resolved latch holds through the next read's precharge. Runs of ``signoff sim
signoff/achene_trim.toml wake`` on the tree of this change, before the latch repair below:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake time
     - Mean boot current
     - Setup, worst capture
     - Hold, worst capture
     - Bit errors
   * - tt
     - 4.184 us
     - 0.626 mA
     - 105.7 ns
     - 60.59 ns
     - 0
   * - ss
     - 4.184 us
     - 0.524 mA
     - 99.4 ns
     - 61.92 ns
     - 0
   * - ff
     - 4.184 us
     - 0.756 mA
     - 110.1 ns
     - 60.03 ns
     - 0
   * - sf
     - 4.184 us
     - 0.697 mA
     - 115.9 ns
     - 59.68 ns
     - 0
   * - fs
     - 4.184 us
     - 0.556 mA
     - 96.5 ns
     - 62.28 ns
     - 0

The same runs at sf and fs also ran the calibration case below with 2 pF added, where
calibration kept tap 5 at sf and tap 2 at fs with every bit right. On the tree with the latch
repair the tt wake gave 4.184 us, 0.626 mA and 60.60 ns of hold, the same to the printed digit.

The wake took 5.68 us before (CI run of commit 3b2dde3), and it now takes 42 cycles from the WAKE
rise to VALID with tap 0 passing, three of them in the WAKE synchroniser and the edge detector.
The mean boot current rises because the same reads take less time: at tt 0.626 mA over 4.184 us
is 2.62 nC a wake, against 0.465 mA over 5.68 us, 2.64 nC, before. The access bench's three
reads from power-down are single reads, in which HOLD falls with no precharge behind it and SAEN
stays up until EN falls, so its figures did not move (403.95 ns, 60.70 to 86.29 ns of setup and
107.42 to 108.00 ns of hold at tt, ``signoff sim ... access --corner tt``).

RSTN has to span a clock edge
-----------------------------

The first wake with the reset synchroniser never started. The benches released RSTN at 301 ns,
so the sequencer left reset at the 500 ns edge and first sampled WAKE at 600 ns, after its rise
at 521 ns. The synchroniser resets high, as the edge detector does, so that a request held high
through reset starts nothing, and a WAKE that is already high when reset ends is therefore never
seen. An earlier release at 151 ns failed too, because the clock starts at 200 ns: the release
flip-flops never saw RSTN low at a clock edge, so the rest of the sequencer was never reset and
stayed unknown. The benches now release RSTN at 251 ns, after one clock edge, and raise their
first request at least two edges after the release (the memory stimulus in
``benches/stimulus.py`` likewise, and ``powerdown`` at 2851 ns before its wake). The datasheet
states both conditions.

The drawn latch's systematic offset
-----------------------------------

The drawn latch's offset came from its nfet row, which put X1's reset device about 17 um further
from the riser spine than X2's. X1 therefore extracted at 35.99 fF against 34.09 fF for X2, and
the model bench read -20.4 mV in the drawn column (``signoff sim ... model --corner tt`` on
commit f6768f5). Each pair of the latch is now drawn side by side and mirrored in the order MN7
MN8 MN9 MN10 MN5 MN6, and MP9 mirrors MP8. The order of the review's trial alone, with the
dummies moved, left the drawn latch 4.1 mV from the schematic at tt, because OUTB then carried
1.08 fF more than OUTA and X2 coupled to OUTA more than X1 to OUTB. The pairs on OUTA and OUTB
therefore face their drains inward, so that X2 lies beside MN9's source rather than OUTA. The
input pair's dummies are held off on VDDR, because on TAIL their gates coupled the tail's step
into INPF alone (0.78 fF more than into INNF), and the schematic latch carries them as MP10 so
that LVS matches. X1 and X2 now extract at 35.95 and 35.96 fF, and ``signoff run
signoff/sense_column.toml`` passes with a column threshold of 5.98 to 7.87 kOhm on the tree of
commit c8179a2. The column is 175.3 by 283.3 um, 0.3 um taller for the dummies' VDDR track.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn latch
     - Schematic latch, mismatch off
     - rth_error_pct
   * - tt
     - -1.55 mV
     - -2.40 mV
     - 1.27 %
   * - ss
     - -1.16 mV
     - -1.70 mV
     - 0.95 %
   * - ff
     - -1.85 mV
     - -3.22 mV
     - 0.99 %
   * - sf
     - -2.13 mV
     - -2.05 mV
     - 1.83 %
   * - fs
     - -0.97 mV
     - -2.52 mV
     - 0.91 %

The drawn figures are from ``signoff sim signoff/achene_trim.toml model --corner
tt,ss,ff,sf,fs`` on commit c8179a2, and the schematic latch's from its deck in the model bench run
by hand with mismatch off in the same run folders. The drawn latch is within 1.6 mV of the
schematic latch at every corner.

Error rates as bounds
---------------------

The latch offset sigma rests on ten fixed-seed mismatch samples, and a sigma measured from ten
draws can be as much as 1.645 times too small at 95 % confidence. The model therefore uses the
upper bound s sqrt((n - 1) / chi2_0.05(n - 1)), with the chi-square quantile found by bisection
on the regularised lower incomplete gamma function. At tt the sample sigma of 7.92 mV becomes
13.02 mV, and 13.03 mV with the 0.28 mV noise estimate. The margin of a 12 kOhm blown link falls
from 29.0 to 17.6 sigma, and the normal tail gives 5e-70 in place of 1.7e-185. Neither rate
rests on anything the samples show, so the bench states any rate below 1e-12 as that bound, says
so in its log and prints the margin in sigma (``margin_weakest_sigma``) beside it. ``ber_tail``
moves only from 2.24e-7 to 2.47e-7 at tt and from 9.39e-7 to 1.01e-6 at ss, because most of it
comes from the assumed tail and not from the latch. The post-program distribution is now read
from ``model/fuse_distribution.toml`` with its earlier values, and the bench copies the file into
its run folder so that the tail-weight curve is drawn from the run's own input. The figures are
from ``signoff sim ... model`` at tt on commit f6768f5 before the change and at all five corners
on commit 502be46 after it, where the margin was 13.9 (ss) to 22.1 (ff) sigma.

Calibration on slow bitlines
----------------------------

The bitline settles in a few nanoseconds at this size, so tap 0 passed in every wake and
calibration had only ever kept tap 1 on transistors. The wake bench takes a parameter
``cbl_added`` that puts the same capacitance on every bitline of the array, data and reference
columns alike, and none on the replica, so the bitlines settle slower than the replica trips.
Wakes at tt on the tree of this change (``signoff sim ... wake --corner tt --at cbl_added=X``):

.. list-table::
   :header-rows: 1

   * - Added capacitance
     - Taps that failed
     - Kept tap
     - Wake time
     - Bit errors
   * - 0
     - none
     - 1
     - 4.184 us
     - 0
   * - 2 pF
     - 0 and 1
     - 3
     - 4.584 us
     - 0
   * - 4 pF
     - 0 to 5
     - 7
     - 5.384 us
     - 0

Every calibration read that failed read REF1 as 0 with REF0 right, as a slow bitline must. The
2 pF case is an own row at tt (calibration_late_tap, kept tap at least 2, and
calibration_late_tap_errors, no bit error with VALID high), and the kept tap is printed as
``kept_tap`` in every wake.

The power-down cases in two runs
--------------------------------

The powerdown bench ran its three cases in one 14 us transient, 19 CPU minutes in the CI run of
commit 3b2dde3. It now takes a parameter ``pd_case``. Case 1 ramps the read supply with the logic
in reset and ends at 3 us, and case 2 ramps it in reset too, wakes, returns to power-down and
then removes VDDC with the read supply still up, as the old run did after its wake. The locked row
powerdown_current runs case 2 and prints the worse of its two windows, and an own row,
powerdown_reset_ramp, holds case 1 to the same 1 uA. ``signoff sim ... powerdown --corner ff``
gave 0.1164 uA in case 1 (0.8 CPU minutes) and 0.1155 uA after the wake and 0.1092 uA with VDDC
at 0 V in case 2 (10.1 CPU minutes), where the CI run of commit 3b2dde3 gave 0.114 uA as the worst
of the three.

Where a run's time goes, measured again
---------------------------------------

Each run below is a copy of a ``signoff sim`` run folder of this change, run again with ngspice
alone, ``rusage all`` after each ``run`` and signoff's own start-up file, on an otherwise lightly
loaded machine. The CPU time is the process's user time.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points (rejected)
     - Newton iterations
     - Analysis
     - Device evaluation
     - Factor and solve
     - CPU time
   * - wake, tt, whole macro to VALID (4.7 us)
     - 12,144 (3,294)
     - 55,150
     - 585 s
     - 394 s
     - 96 s
     - 533 s
   * - threshold, tt and 85 C, 12 reads of 0.6 us
     - 8,399 (2,288)
     - 36,439
     - 256 s
     - 186 s
     - 31 s
     - 258 s
   * - mismatch, ss, one sample, two reads in 0.85 us
     - 1,380 (395)
     - 6,141
     - 49 s
     - 36 s
     - 6.6 s
     - 51 s
   * - vddc_loss, tt, VDDC falling over 1 ms
     - 2,272 (53)
     - 7,109
     - 35 s
     - 24 s
     - 7.7 s
     - 35 s

The wake's analysis time is longer than its CPU time because the machine was shared for part of
the run. Device evaluation is two thirds to three quarters of every run and the linear solve a
few percent. Netlist expansion is not a lever: the mismatch deck expanded in 6 s with signoff's
start-up file, which sets ``ngbehavior=hsa`` and ``ng_nomodcheck``. Without that file the same
deck spent 108 s in expansion, most of it in string compares, and the first profile of this
change, made that way, wrongly put two thirds of the fixture's time there. The threshold search
expands its netlist once a run, since each trial changes the link with ``alter``, and it saves
two vectors.

The wake's 8,850 accepted points over 4.7 us come to about 470 for each read of 200 ns. Of
them, 1,014 fall within 3 ns of a clock edge, where the co-simulation's bridges switch. Rejected
steps are 27 % of the points in the wake and the column fixture and 2 % in vddc_loss, whose
program path holds no latch. One threshold trial spent 113 of its 504 accepted points in the
0 to 100 ns supply ramp, 58 at the EN and FAST rise, 54 at the launch and about 200 in the read
itself, with about 5 points for every 25 ns of idle time.

The levers, each measured:

- Column-fixture reads from an operating point in power-down, with the supplies at their levels
  from the start and EN low, in place of the supply ramp. One trial took 537 points and 14.4 s in
  place of 689 points and 20.4 s. A first trial of this on the tree before the latch repair made
  one decision differently at ss and -40 C (a trial at 7225.9 Ohm, about 1 % from that search's
  threshold), so it was dropped there. On the tree with the latch repair, ``signoff sim ...
  threshold`` at every corner and both temperatures, run once with the ramp and once with the
  operating point side by side, gave all thirty thresholds equal to the printed digit, in 34.7
  CPU minutes for the ten runs against 46.6 with the ramp. ``threshold``, ``column_read`` and
  ``mismatch`` now start this way.
- A coarser step for vddc_loss (t_fall/1000 to t_fall/200 in place of t_fall/2000) moved its
  figures by far more than a few percent and was dropped. The same runs showed that the largest
  unselected link current at t_fall = 1 us reads 5.37 uA with the shipped 0.5 ns step and
  6.55 uA with any step of 2 ns or more, over a first microsecond that is the same in every run,
  and that the loss-time current and the VDDC at which WWLb falls also move with the step at
  1 ms (0.015 to 0.73 uA, 0.57 to 0.72 V). All stay far inside 100 uA. The bench keeps its step,
  and these three figures should be checked with a tighter one.
- The powerdown cases run as two runs (above), which halves the longest run of that bench but
  not its CPU time.
- Reads two cycles apart shorten the wake from 5.68 to 4.18 us, but the reads cost the same, so
  the tt wake took 8.7 CPU minutes on a lightly loaded machine.

Run times of the CI runs of commits 575e352 and 339649f
-------------------------------------------------------

The CI run of commit 575e352 (a clean clone with ../shared beside it, an empty HOME, eight
cores) took 40.1 minutes: 39.7 for the macro's configuration, its three faults included, and
19 s for the sense column's. Both ended ``SIGNOFF PASS``. The CPU time of each ngspice process
was read from ``/proc`` every 5 s during the run, so each run is up to 5 s short. The model
bench's many short block runs are counted only where a sample caught them, and the flow, whose
tools run in the flow scripts' own folder, was not sampled: its flow took 173 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 30 10 25 20

   * - Bench
     - Runs
     - CPU minutes a run
     - CPU minutes in all
   * - wake, with the late-tap case
     - 6
     - 8.2 to 9.6
     - 52.0
   * - vddc_loss
     - 45
     - 0.5 to 2.2
     - 37.6
   * - threshold
     - 10
     - 3.5 to 3.9
     - 36.3
   * - access
     - 10
     - 2.5 to 2.9
     - 27.0
   * - mismatch
     - 30
     - 0.6 to 0.8
     - 21.6
   * - memory
     - 1
     - 15.1
     - 15.1
   * - column_read, with the load fault's reruns
     - 20
     - 0.5 to 0.7
     - 12.1
   * - powerdown
     - 2
     - 0.8 and 9.5
     - 10.3
   * - model, with the load fault's reruns
     - 10
     - 0.4 to 0.8 (sampled)
     - 6.4
   * - program
     - 5
     - 0.5 to 0.7
     - 2.8
   * - sense_read (sense column's configuration)
     - 6
     - 0.15
     - 0.9
   * - flow
     - 1
     - at most 5.8 (173 s on two cores)
     - at most 5.8

That is about 228 CPU minutes with the faults. On this machine the tt access bench of commit
49ac1e7 took 4.8 CPU minutes for its two temperatures (``signoff sim signoff/achene_trim.toml
access --corner tt`` on a clean checkout of that commit, at the start of this work), against the
4 of the plan's reference machine, so the goal of at most 160 CPU minutes scales to about 192
here, and the cap of 12 minutes a run to about 14. The longest run, a wake, took 9.6 minutes and
meets that cap. The whole sign-off misses the CPU goal by about 19 % and the 30-minute wall-time
goal by 10 minutes. The spec runs took 36.5 minutes and the faults' reruns, which signoff starts
after every spec run, 3.2 minutes more. The late-tap wake, whose rows follow the locked rows,
started 26 minutes in and ran its last 9 minutes alone with the last faults.

The attempts on the budget, each recorded above ("Where a run's time goes, measured again"):

1. Reads two cycles apart: the wake from 5.68 to 4.18 us, with the reads' cost unchanged.
2. The column-fixture reads from an operating point in power-down: 25 % less CPU for the
   threshold bench with every threshold unchanged, kept.
3. A coarser step for vddc_loss: its figures moved, dropped.
4. The powerdown cases in two runs: that bench's longest run from one 14 us run to 9.5 minutes,
   kept.

The CI run of commit 3b2dde3 on this machine took about 505 CPU minutes. Its access runs, the
same three reads from power-down, took 5.4 to 6.3 CPU minutes against 2.5 to 2.9 here, and its
wake runs 17.7 to 20.1 against 8.2 to 9.6, so much of that was load on the machine (one
tail-sweep run shared the first 35 minutes of that run). The wake and access runs here took
about what they take alone. The
levers that remain are the order of the runs and fewer reads. signoff starts the runs of the
locked rows first and those of the configuration's own rows after them, so the late-tap wake
can start with the other long runs only if the lock names it. The vddc_loss samples and the
threshold searches hold most of the remaining reads.

The CI run of commit 339649f, whose sequencer holds the WAKE synchroniser in the edge detectors'
register block with the same behaviour, took 31.7 minutes (31.4 for the macro, 16 s for the sense
column) and ended ``SIGNOFF PASS`` on both configurations. Every figure of the analog benches was
the same as in the run of commit 575e352 to the printed digit; the routed logic's setup slack was
2.667 ns and its hold slack 0.111 ns. Sampled in the same way, its benches took about 183 CPU
minutes and the flow at most 6 more (179 s on two cores), so about 189 with the faults: wake
47.7 (5.97 to 8.61 a run), threshold 30.5, vddc_loss 23.0, access 22.4, mismatch 18.6, memory
13.5, powerdown 9.9 (0.65 and 9.22), column_read 9.8 with the load fault's reruns, model 5.3
with its fault's reruns (sampled), program 2.1 and sense_read 0.6. The same decks took about
17 % less CPU time than in the run of commit 575e352, which ran on the same machine, so the
machine's load moves these figures by that much. This run meets the goal of this release (160
CPU minutes, about 192 here) but not the plan's budget of 150 (about 180 here), and it misses the
30-minute wall time by 1.7 minutes; its longest run took 8.6 minutes.

The spare column and the repair row
-----------------------------------

The array is 17 rows by 17 columns. The spare column S is a bit column like the data columns, at
index 14 of the links (``rf_r_14``), its SL driver and its latch output Q14, so the reference
columns move to Q15 (REF0) and Q16 (REF1). Row 16, the repair row, has its own RWL and WWLb
drivers and holds the repair code three times. Every bitline, the replica bitline and the drawn
sense column carry 17 cells. The bitline wires of the schematic columns are the drawn column's
16-row extraction scaled to 17 rows (156.7 fF, 0.9 fF of it to VREF), and the row and SL wire
estimates are scaled the same way.

The wake bench reads the stored pattern through a preset repair: column 6 holds the complement
of the pattern, S holds the pattern's column 6, and row 16 holds the code 1_0110 three times
(``benches/pattern.py params ... --repair 6``). A wake that took column 6 itself would read all
16 of its bits wrong, so function_corners shows the substitution at every corner. At tt on the
tree of this change (``signoff sim signoff/achene_trim.toml wake --corner tt``) the wake took
4.384 us (44 cycles), read every bit right with REPAIR at 1_0110 and VALID high, drew 0.665 mA,
and held its captures for at least 60.6 ns; the case with 2 pF on every bitline kept tap 3 and
read every bit right in 4.784 us.

A programmed link must pass the verify read
-------------------------------------------

The first memory run of the byte program loop pulsed its one bit four times and set PGM_FAIL.
The bench gave a link that had blown the weakest accepted value, 12 kOhm, as the bench before the
loop did, but the loop reads at the verify tap, whose threshold lies at 14.6 to 17.2 kOhm, so
the blown link read 0 after every pulse. A link that has blown must pass its verify read, so
the bench now gives it 30 kOhm, above the verify threshold's limit of 18 kOhm. The weakest
accepted link of 12 kOhm stays in the wake bench's stored pattern, where the normal tap reads it.

The memory bench drives its pins from a tester
----------------------------------------------

A byte program takes as long as its pulses and reads, which depend on the links, so the memory
bench can no longer give each operation a fixed slot of PWL stimulus: a slot long enough for a
weak link wastes simulated time, at 0.15 to 0.28 CPU minutes an idle microsecond, and one too
short loses the next operation. A tester module in the same co-simulation as the sequencer
(``benches/memory_tester.sv``) runs the operations of ``tests/cases/memory_ops.txt``, each once
BUSY is low, and keeps the DOUT of each read-back. The logic's pins are digital inside the
co-simulation, so the tester drives them there, one nanosecond after a clock edge. The bench
stops at each rising PROG, runs to the end of the pulse window, counts a full pulse for each link
that carried 10 to 30 mA alone for the whole pulse, blows it once it has had the pulses that the
bench gives it (two for a weak link, none for a dead one), and resumes into the loop's verify
read.

The operations are in two cases, each its own run under 12 CPU minutes: case 1, the locked row
function_typical, programs byte 1 (rows 0 and 1) with a WAKE during the byte program, one bit
that the preset repair (S in place of column 9) sends to S and one weak link, then reads rows 0
and 1 back; case 2, the own row function_typical_reset, cuts byte 5 by RSTN five cycles into
its pulse, retries it and reads row 2 back. In case 1 at tt on the tree of this change the byte
program took 15.0 us and three pulses (S at row 0, and the weak link twice), ended with
PGM_FAIL low, and the read-back gave rows 0 and 1 as programmed, with no disturbed link. In case
2 the cut pulse carried 12.03 mA for 0.33 us and was not counted. These runs were made before the
cell was drawn with two gates, which raised the link current in the array to 14.96 mA.

Two faults of the bench itself were found on the way. The bridges give a logic output 0.9 V before
reset, which a stop at PROG above 0.8 V took for a pulse; the bench now takes PROG's edges at 1.2
V rising and 0.6 V falling. And memory runs ended at random with a general protection fault of
ngspice before their first time step, always at the same instruction of the binary (offset
0x645caf in the kernel log, a loop of byte compares along a linked list in its disassembly): one
of the two runs in each of the first two ``signoff sim`` runs, and case 2 in the CI run of commit
92704f8, while 16 runs started by hand, with and without ``stdbuf`` and in six parallel ``signoff
sim`` runs, did not. The deck then made about 510 vectors before its first run: a ``.csparam`` for
each of the 255 links (the pulses that it needs) and a pulse counter for each. Starting with
``run`` in place of ``resume`` did not help (the CI run). The links file now names only the weak
and dead links (``special_links`` and one row, column and count each), and the counters are made
in the run's own plot after the first step. Since the fault could not be reproduced at will, that
it is gone rests on the runs made since, listed in "Run times of the CI runs of commits 92704f8 and
d1fc8dd". The bench also showed that an ``if`` takes
no ``{$name}`` in its condition: the first lookup of the weak link compared nothing and blew it on
its first pulse, so the deck copies the vectors first.

Seventeen rows
--------------

The array now has 17 rows, rows 0 to 15 for data and row 16 for the repair code, so every bit
column, both reference columns, the replica bitline and the drawn sense column hold 17 cells
(``spice/bit_column.spice``, ``spice/sense_column.spice``, ``cells/replica_bl.sch`` and
``layout/sense_column.tcl``, where the array's row count is one variable). The column fixture,
``sense_read`` and the program path drive row 16 like the other unselected rows. The drawn
column stays 175.28 by 283.26 um, because the divider and not the fuse arrays sets its height.
Its extracted bitline carries 150.6 fF of wiring in place of 147.5 fF, so the fixture's fifteen
neighbour columns, which hold rows 0 and 1 only, carried 196 fF for the wiring and the fifteen
cells left out.

On the tree of commit 426be68, ``signoff run signoff/sense_column.toml`` ended ``SIGNOFF PASS``
with a column threshold of 5.98 to 7.87 kOhm over tt, ss and ff at -40 and 85 C, ``signoff sim
signoff/achene_trim.toml column_read --corner tt`` read 68.05 and 63.76 uA at -40 and 85 C, and
``program --corner ss`` gave 10.654 mA, as at 16 rows.

Program current with margin
---------------------------

The verify loop can repeat a pulse but cannot raise its current, so the program current needs
margin above the 10 mA floor: at least 12 mA at ss and -40 C with VPP at 3.9 V, and at least
10 mA with VPP at 3.8 V, in each of 30 mismatch samples at ss and -40 C, and at the crossings.
The cell of "The program path as drawn" gave 10.65 mA at ss and -40 C, 9.25 mA in its worst
mismatch sample and 9.29 and 9.66 mA at the hot crossings with high resistors. Its largest terms
were the p-well side (82.5 Ohm at ss and -40 C, the spreading under the 0.3 um source and the
butted tap) and the link path (69.6 Ohm, the heads and MN1's source contacts).

Attempt 1, kept. MN1 is now drawn as two 6 um gates on one shared drain (BL), each with its own
0.3 um source and a p+ tap butted along the source's outer 6 um edge, so that the program current
crosses the p-well over 12 um of butted edge in place of 6 um. The two sources join on metal 3
and run to the link's head as before. The outer tap keeps its SL line on metal 1 and metal 2,
and the inner tap, which lies between the link and the gate where RWL crosses on metal 1, has its
own 0.88 um SL line on metal 2; the two lines meet on the column's bus. The cell is 2.25 um wider
(the deep n-well 8.25 um in place of 6.0 um) at the same 8.03 um row pitch, and the column keeps
its size. MN1 is 12/0.5 um in two gates in ``cells/efuse_cell.sch`` and ``cells/ref12k_cell.sch``,
with the drawn as 3.6 um2, ps 25.2 um, ad 1.74 um2 and pd 12.58 um, which are the sums of the
two extracted devices, and LVS merges the two gates into that device. The named parts follow the
drawing (``spice/link_series.spice``). Each tap's path (``tap_series``: spreading, tap contacts,
32 mcons and 36 via1) is one resistor, and ``well_series`` is the two paths in parallel. The
earlier part counted 54 via1 on the tap, where the drawing holds 36, about 0.1 Ohm. The link path
counts 34 n+ source contacts and both sources' stacks. The heads are unchanged.

The named parts of the new cell, each fed 10 mA in a deck of its own with the kit's corner
files as signoff writes them for the program bench (ngspice alone, on the tree of commit
0b8c262):

.. list-table::
   :header-rows: 1

   * - Part
     - tt, 27 C (Ohm)
     - ss, -40 C (Ohm)
     - ff, 85 C (Ohm)
   * - link path (``link_series``)
     - 47.07
     - 60.18
     - 30.59
   * - one tap's path (``tap_series``)
     - 86.65
     - 82.55
     - 90.09
   * - p-well side, both taps (``well_series``)
     - 43.32
     - 41.28
     - 45.04
   * - SL lines from the port to row 0's taps
     - 2.30
     - 2.62
     - 1.84
   * - SL lines from the port to row 15's taps
     - 8.00
     - 7.91
     - 7.41

The budget at ss and -40 C, from ``program.sp``'s printout of ``signoff sim
signoff/achene_trim.toml program --corner ss`` on the tree of commit 0b8c262 (row 0):

.. list-table::
   :header-rows: 1

   * - Term
     - Drop (V)
     - Resistance at 13.07 mA (Ohm)
   * - SL pull-up
     - 0.156
     - 11.9
   * - SL lines to row 0 (outer line)
     - 0.028
     - 2.2
   * - p-well side (outer line to the p-well)
     - 0.545
     - 41.7
   * - junction (MN1's sources)
     - 1.384
     -
   * - link body
     - 0.767
     - 58.7
   * - link path (``link_series``)
     - 0.787
     - 60.2
   * - row line
     - 0.078
     - 6.0
   * - WWLb pull-down (VDS)
     - 0.154
     - 11.8
   * - sum
     - 3.899
     -

The p-well side fell from 82.5 to 41.7 Ohm and the link path from 69.6 to 60.2 Ohm. Part of the
gain goes into the junction, whose drop rose from 1.31 to 1.38 V at the higher current. The
runs, each ``signoff sim signoff/achene_trim.toml program`` on the same tree:

.. list-table::
   :header-rows: 1

   * - Case
     - Program current (mA)
     - Goal
   * - ss, -40 C, VPP 3.9 V, row 0 (``--corner ss``)
     - 13.07
     - at least 12
   * - ss, -40 C, VPP 3.8 V, row 0 (``--corner ss --at vpp=3.8``)
     - 12.62
     - at least 10
   * - ss, -40 C, 30 mismatch samples, row 0 (``--corner ss --samples 30``)
     - 11.34 to 14.77, sigma 0.77
     - at least 10 in each
   * - five corners, rows 0 and 15, VPP 3.8 and 3.9 V (``--corner tt,ss,ff,sf,fs --at
       prog_row=0,15``, stopped in the tt mismatch samples that it also started, after these 20
       runs)
     - 12.36 to 16.11
     - 10 to 30
   * - ff, 85 C, VPP 4.0 V, rows 0 and 15 (``--corner ff --at vpp=4.0``)
     - 16.66 and 16.24
     - at most 30

The largest unselected link current in these runs is 14.3 uA, from the charge of the doubled
source junctions when the unselected rows' WWLb rise, against 100 uA. At the crossings the
program bench alone was run (see "Crossing corners of the program path") and gave 11.33 mA at
the least. The goals are met with the first attempt, so no further attempt was made. The 30
mismatch samples are a row of their own (program_current_mismatch) and cost about 20 CPU minutes
of the sign-off.

The read path runs through the same cell. The wider channel lowers MN1's on-resistance by half,
so the calibrated threshold of the drawn column alone rises by 0.15 to 0.34 kOhm: 6.17 to 8.21
kOhm over tt, ss and ff at -40 and 85 C (``signoff run signoff/sense_column.toml`` on the tree of
commit 0b8c262, ``SIGNOFF PASS`` with zero DRC errors and an LVS match), against 5.98 to 7.87
kOhm at commit 426be68. The read current is 51.55 to 86.77 uA over the five corners at -40 and
85 C (``signoff sim signoff/achene_trim.toml column_read --corner tt,ss,ff,sf,fs`` on the same
tree), against 51.3 to 86.2 uA before. The threshold bench, with the neighbours unblown and open,
gives 7.80 to 8.33 kOhm at ss and 6.28 to 6.86 kOhm at ff at -40 and 85 C, and a verify threshold
of 17.48 and 17.10 kOhm at ss and 14.92 and 15.13 kOhm at ff (``signoff sim
signoff/achene_trim.toml threshold --corner ss,ff``, same tree), against 6.14 to 7.98 and 14.60 to
17.10 kOhm over all corners before. The verify threshold at ss and -40 C is now 0.52 kOhm inside
its stretch limit of 18 kOhm. Gates of 1.0 um would give back the earlier channel resistance
(12/1.0 against 6/0.5) without touching the program path, at 1 um more cell width and four times
the gate area on RWL; that was not drawn. The fixture's neighbour columns now carry 245 fF each: the
extracted wiring (150.2 fF with the new cell, less the 0.9 fF to VREF) and, for each of the
fifteen cells left out, 3.1 fF of junction and 3.3 fF of overlap along MN1's two gate edges
(cgdo 0.275 fF/um). The overlap of the one gate edge of the earlier cell had been left out.

With these loads the mismatch bench read every column right in its 30 samples at ss, with 145.4
to 152.3 mV of bitline margin (``signoff sim signoff/achene_trim.toml mismatch --corner ss``, same
tree), against 152.0 to 157.2 mV in the CI run of commit 339649f. The higher threshold takes
about 6 mV from the 12 kOhm reads, still 14 sigma of the latch's 10 mV. The model bench at tt gave
1.11 % between the model's threshold and the transistor search (``signoff sim ... model --corner
tt``), and ``vddc_loss`` at tt with the 1 us fall kept every unselected link at 10.5 uA over the
run and 4.5 uA after the loss began (``signoff sim ... vddc_loss --corner tt --at t_fall=1u``).
The other corners of these benches were not run on this tree.

SL carried per row
------------------

The program path carried SL as 3 Ohm at row 0 alone. It now carries both drawn SL lines from
the column's SL port up to every row, as kit metal elements that follow the corner and
temperature (``sl_feed``, ``sl_outer_pitch`` and ``sl_inner_pitch`` in
``spice/link_series.spice``): the 0.4 um metal 3 bus track from the port to each line, 2 and 5
via2 onto the inner and outer lines, 16.51 um of each line to row 0's taps and one 8.03 um pitch
a row above it. Each cell's two taps reach its p-well from their own lines (``tap_series``), and
each cell has its own p-well node, since the p-well between rows (about 5 kOhm) is left out. The
program bench takes the selected row as a deck parameter, ``prog_row`` (0 by default), which
holds that row's WWLb driver input low and reads the figures from that row's devices. The far
data row, row 15, loses 0.26 to 0.40 mA against row 0 (the runs in the table above), and its own
row (program_current_far_row, 10 to 30 mA at every corner) holds 12.36 to 15.71 mA at VPP 3.8 and
3.9 V. The vddc_loss bench, which shares the program path, stays at row 0.

A bound with the cell's vertical NPN
------------------------------------

N1, the p-well and the deep n-well form a vertical NPN that no model of MN1 holds. It can only
add link current from VPP, so the program bench, which leaves it out, bounds the current from
below. ``benches/program_bound.sp`` is the program bench with the kit's fixed ``npn_05v5`` of
2 um2 (W1p00L2p00) on each of every cell's two sources (1.8 um2 each): emitter N1, base the
cell's p-well and collector the VPP ring, with no deep n-well resistance, so that it bounds the
current from above. Its own rows hold the selected link at most 30 mA and the unselected links
below 100 uA at ff and 85 C. ``signoff sim signoff/achene_trim.toml program_bound --corner ff``
on the tree of commit 0b8c262 (two runs, 46 s):

.. list-table::
   :header-rows: 1

   * - VPP (V)
     - Link (mA)
     - From SL (mA)
     - From VPP, the deep n-well (mA)
     - Unselected links (uA)
   * - 3.9
     - 19.63
     - 13.14
     - 6.50
     - 25.3
   * - 4.0
     - 20.30
     - 13.60
     - 6.70
     - 25.1

The program bench at the same corner gives 16.11 and 16.66 mA, so the NPN adds about 3.5 mA,
and the SL driver's share falls by about 3 mA.

Crossing corners of the program path
------------------------------------

``make crossings`` runs the access bench, a whole-macro run of about 50 minutes a corner, so it
was not run. The program bench alone ran at the seven crossings with a copy of
``crossings/achene_trim_crossings.toml`` that keeps its corners and only the program bench and
row, kept outside the project (``signoff sim COPY program --corner
ss_cold_high,ss_hot,ff_hot_low,ss_res_low,ff_res_high,sf_low,fs_high``, and again with ``--at
prog_row=15``, on the tree of commit 0b8c262, 2.1 minutes on two cores for each):

.. list-table::
   :header-rows: 1

   * - Corner
     - Row 0 (mA)
     - Row 15 (mA)
   * - ss, 3.6 V, 1.98 V core, -40 C
     - 13.07
     - 12.81
   * - ss, 3.0 V, 1.62 V core, 85 C
     - 11.62
     - 11.33
   * - ff, 3.0 V, 1.62 V core, 85 C
     - 16.11
     - 15.71
   * - ss transistors, low resistors, 3.0 V, -40 C
     - 17.34
     - 17.01
   * - ff transistors, high resistors, 3.6 V, 85 C
     - 12.20
     - 11.88
   * - sf, 3.0 V, 1.62 V core, -40 C
     - 15.35
     - 15.03
   * - fs, 3.6 V, 1.98 V core, 85 C
     - 13.59
     - 13.25

The hot crossings with high resistors, 9.29 and 9.66 mA before, now give 11.33 and 11.88 mA at
the far row. The other benches of the crossings were not run on this tree.

The program bench's step
------------------------

The program bench capped its step at 1 ns over its 3 us transient, so each run took about 3,070
time points and 43 s, most of it in device evaluation. With the rows of the program path with
margin it runs 42 times in the sign-off (five corners at rows 0 and 15, VPP 3.8 V, and 30
mismatch samples at ss), about 30 CPU minutes. It now uses KLU and leaves the step to the
truncation-error control (``.tran 10n 3u``). At ss, row 0, the run took 6.4 s in place of 43 s,
the link current moved from 13.0705 to 13.0728 mA and the largest unselected link current stayed
12.1968 uA (ngspice alone on a copy of the ``signoff sim`` run folder). ``signoff sim
signoff/achene_trim.toml program --corner ss`` then ran its 33 runs in 254 CPU seconds in place of
2,023, with the same figures to three digits: 13.07 mA at VPP 3.9 V, 12.61 mA at 3.8 V, 12.81 mA
at row 15 and 11.34 to 14.77 mA over the 30 samples. The bound run takes the same settings.
``vddc_loss``, whose step follows its VDDC fall, takes KLU alone: at tt with the 1 us fall it
ran in 98 s in place of 114 s with every figure within 0.1 % (4.536 against 4.532 uA for the
largest link current after the loss began, 10.468 uA for the unselected links over the run).

The repair record
-----------------

``make repair-record`` runs one repair of a dead link on transistors at tt, outside CI
(``records/repair_record.toml``, operations in ``tests/cases/repair_ops.txt``). Row 4 column 6
never blows, and column 6 already holds ones in rows 1 and 9. Its run on the tree of commit
07c0456 (the cell before it was drawn with two gates; 44 minutes on one core) ended ``SIGNOFF
PASS``, and the co-simulation's log shows each step: byte 7's bit 6 failed after four pulses;
every data row was read at the normal tap and S was programmed in rows 1, 4 and 9; the compare
of S with column 6 passed in all 16 rows (S reading 1 in row 4, where column 6 reads 0); the
column fields 0110 of the three copies were written in columns 1, 2, 7, 11 and 12, the field bit
in column 6 itself skipped, and read back with a majority of 00110; the enables were written in
columns 4, 9 and 14 and read back as 10110; the final read of row 4 gave bit 6 through S, and
PGM_FAIL stayed low. The wake that followed kept tap 1, took the code 1_0110 from the repair row
and read the trim register with no bit error and VALID high. The run took 15 pulses in 86.5 us
of programming, and no link beside the pulsed one carried more than 100 uA in any pulse.

On the redrawn cell (tree of commit 26dfc15, beside the full pattern and the step check, 73
minutes of wall time and 70 CPU minutes) the record ended ``SIGNOFF PASS`` again, 4 of 4 items,
with the same steps: bit 6 of byte 7 failed after four pulses at 15.9 us, S
was programmed in rows 1, 4 and 9, the compare passed in all 16 rows, the fields read back with
a majority of 00110 and the enables with 10110, the final read of row 4 gave DOUT 0040, the
byte program ended with PGM_FAIL low and REPAIR 10110 at 86.2 us after 15 pulses, and the wake
kept tap 1, took the code 1_0110 and read the trim register with no bit error and VALID high.
No link beside the pulsed one carried more than 100 uA.

Run times of the CI runs of commits 92704f8 and d1fc8dd
-------------------------------------------------------

Both runs were made as CI runs them: a clean clone with ../shared beside it as a read-only copy,
an empty HOME and eight cores, nothing else running. The CPU time of each run was sampled from
``/proc`` every 5 s for every process whose folder lies in the clone, so the flow, which runs in
the flow scripts' own folder, is not counted (about 6 minutes on two cores in earlier runs).

The run of commit 92704f8 took 46.7 minutes and ended ``SIGNOFF FAIL`` on the macro: case 2 of
the memory bench ended with ngspice's general protection fault before its first time step, so
function_typical_reset and memory_disturbed_links_reset had no value (see "The memory bench
drives its pins from a tester"). Every other row was met, all four planted faults were caught,
and the sense column's configuration ended ``SIGNOFF PASS``. The run of commit d1fc8dd, whose
only change to a bench is that fix of the memory bench, took 44.4 minutes (43.9 for the macro,
20 s for the sense column) and ended ``SIGNOFF PASS`` on both configurations. Every figure of the
other benches was the same as in the run of commit 92704f8 to the printed digit.

CPU minutes of the run of commit d1fc8dd, by bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Runs
     - Longest run
   * - wake
     - 60.0
     - 6
     - 10.4 (sf)
   * - threshold
     - 46.2
     - 10
     - 5.0 (ss, -40 C)
   * - vddc_loss
     - 32.0
     - 45
     - 1.7
   * - access
     - 29.8
     - 10
     - 3.1
   * - mismatch
     - 22.7
     - 30
     - 0.9
   * - memory
     - 16.0
     - 2
     - 9.5 (case 1)
   * - powerdown
     - 11.5
     - 2
     - 10.6 (the wake case)
   * - column_read, with the load fault's reruns
     - 11.4
     - 20
     - 0.8
   * - model, with its fault's reruns
     - 6.9
     - 10 and their block runs
     - 0.5
   * - program
     - 4.8
     - 41
     - 0.2
   * - sense_read, program_bound, logic and the rest
     - 1.9
     -
     -

That is about 243 CPU minutes with the faults, about 249 with the flow. On this machine the tt
access bench of commit 49ac1e7 took 4.8 CPU minutes against the plan's 4, so the budget of 180
CPU minutes with the spare column and the loop scales to about 216 here and its cap of 12
minutes a run to about 14; the earlier budget of 150 minutes and 10 a run scales to 180 and 12.
The longest run, 10.6 minutes, is within either scaled cap but over the unscaled 10. The whole
sign-off misses the CPU budget (by about 13 % against 216, 35 % against 180) and the 30-minute
wall time by 14 minutes. Against the CI run of commit 339649f (about 189 CPU minutes,
31.7 minutes), the spare column and the repair row add a read to every wake and a column to
every read (wake 47.7 to 60.0), the verify search at VPP 3.9 V adds three trials to each
threshold run (30.5 to 46.2, with the extra column), the byte program loop's second memory run
adds 6.5, and vddc_loss rose from 23.0 to 32.0 with KLU, its runs carrying the 17th row and the
redrawn cell; no run isolates the cause. The program bench's step (this change) keeps its 41
runs at 4.8 CPU minutes, where they would have taken about 30.

The runs of the CI, sharing eight cores, take more CPU time than the same decks run alone: case
1 of the memory bench took 9.5 minutes here and 17.3 in the run of commit 92704f8, where the
deck differed only in its control parameters and the vectors made before its first step, and about 8.5 minutes in a ``signoff sim`` beside
two other runs before the cell was redrawn. The wake runs took 9.6 to 10.4 minutes against 6.0
to 8.6 in the run of commit 339649f.

After the fix of commit d1fc8dd the memory deck ran in six runs with no fault: both cases in
two ``signoff sim signoff/achene_trim.toml memory --corner tt`` runs, each stopped a few pulses in
(the first with the weak-link lookup still wrong), and both cases in the CI run of commit
d1fc8dd.

The attempts on the budget are the four of "Run times of the CI runs of commits 575e352 and
339649f" and a fifth, the program bench's step and KLU for the program and VDDC-loss benches
("The program bench's step"), kept.

The read sequence 250 ns earlier
--------------------------------

The column fixture's benches (threshold, mismatch, column_read and the tail sweep) start each
read from an operating point in power-down, and nothing moves before EN rises. EN rose at 300 ns,
so every trial began with 300 ns of idle time at the 5 ns step. Their read sequences now run
250 ns earlier (EN at 50 ns, the launch at 150 ns, the decision taken at 340 ns in place of
590 ns) and each transient ends 250 ns sooner. The column-read bench also takes device bypass, as
the threshold and mismatch benches do.

Runs on the tree of commit 26dfc15 against that of commit d077332, both benches' runs side by side
(four at a time for the threshold, four for the column read), all on the column fixture with the
drawn column extracted:

- ``signoff sim signoff/achene_trim.toml threshold --corner tt``: 9.8 CPU minutes before, 9.2
  after, with every threshold the same to the printed digit (read 7.1481 to 7.6391 kOhm, verify
  16.499 to 16.617 kOhm). The idle time was about 5 % of a trial's time points.
- ``column_read --corner tt``: 96.5 CPU seconds before, 70.4 after. The peak read current moved
  from 68.35 to 68.389 uA at -40 C and from 64.156 to 64.157 uA at 85 C; SAEN fired 249.99 and
  250.02 ns earlier, as the shift puts it.
- ``mismatch --corner ss`` (30 samples, seven at a time, after the change only): every column read
  right in every sample, with 145.36 to 152.31 mV of bitline margin, as in the CI run of commit
  d1fc8dd (145.4 to 152.3 mV).

Probes of the same session that were dropped:

- Device bypass in the VDDC-loss bench (one run of each fall at tt): the 1 us case took 91.2 in
  place of 81.6 CPU seconds, and its largest link current after the loss moved from 4.54 to
  9.19 uA. Dropped.
- A coarser step for the 1 ms fall (``.tran`` step t_fall/500, or a maximum step of t_fall/200):
  22 CPU seconds became 11 and 8, but VDDC at WWLb's fall moved from 0.636 to 0.705 and 0.579 V.
  Dropped, as the third attempt was.
- One threshold trial with a maximum step of 1 or 2 ns: 20.8 CPU seconds became 21.8 and 22.4,
  with 128 and 135 rejected time points against 131. No gain.
- Eight copies of that trial at once took 21.4 to 24.2 CPU seconds each, against 18.2 s for one
  alone: eight runs side by side cost about a quarter more CPU than the same runs one at a time.
- The access bench at tt and 27 C, run to 600, 1200 and 1900 ns: netlist expansion and parsing
  take 13 s, the first 600 ns (supply ramp, reset and the first RD edge) 17.5 s of transient, and
  the next two windows of 600 and 700 ns, each with one read from power-down, 44 and 51 s.

Run times of the CI run of commit 26dfc15
-----------------------------------------

Commit 26dfc15 carries the earlier read sequence and a new order of the configuration's own
rows: the late-tap wake and the memory bench's case 2, the longest of their runs, come first
among them, and the many short runs (VDDC loss, power-down in reset, program current) last. The
locked rows keep the order of the lock.

Its CI run was made as the earlier ones: a clean clone with ../shared beside it as a read-only
copy, an empty HOME, eight cores, nothing else running, and the CPU time of each process in the
clone sampled from ``/proc`` every 5 s (the flow, which runs in the flow scripts' folder, is not
counted). It took 40.9 minutes and ended ``SIGNOFF PASS`` on both configurations: 2415 s for the
macro (2216 s of spec runs and 199 s for the four faults) and 27 s for the sense column. Every
figure in the README's table was the same as in the run of commit d1fc8dd to the printed digit,
and so were the threshold, verify and mismatch figures of the datasheet, except the lowest read
current, 51.57 uA at ss and 85 C against 51.55 uA.

CPU minutes of the run of commit 26dfc15, by bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Runs
     - Longest run
   * - wake
     - 65.8
     - 6
     - 12.1 (tt, 2 pF added)
   * - threshold
     - 44.9
     - 10
     - 4.8 (sf, -40 C)
   * - vddc_loss
     - 31.2
     - 45
     - 1.8 (ss, 1 us fall)
   * - access
     - 29.1
     - 10
     - 3.0
   * - mismatch
     - 24.0
     - 30
     - 0.9
   * - memory
     - 18.2
     - 2
     - 10.3 (case 1)
   * - powerdown
     - 12.7
     - 2
     - 11.8 (the wake case)
   * - column_read, with the load fault's reruns
     - 9.8
     - 20
     - 0.6
   * - model, with its fault's reruns
     - 7.0
     - 10 and their block runs
     - 0.8
   * - program and program_bound
     - 4.5
     - 43
     - 0.2
   * - logic, sense column and the rest
     - 2.1
     -
     -

That is about 249 CPU minutes with the faults, against about 243 in the run of commit d1fc8dd.
The column-read bench with its fault's reruns fell from 11.4 to 9.8 minutes and the threshold
bench from 46.2 to 44.9, while the wake runs of the first minutes took 10.4 to 11.0 minutes each
against 9.6 to 10.4 and the memory bench's case 1 10.3 against 9.5; the runs of a CI vary by this
much with what runs beside them. The flow took 6.7 minutes (173 to 179 s in earlier runs), since
it shared the machine with seven whole-macro runs.

The run's schedule: the five wakes, the memory and power-down runs of the locked rows and the
flow started at once and ended between 6.9 and 12.7 minutes; the threshold, access, mismatch, column
read and model runs followed; the late-tap wake started at 24.9 minutes, when the last run of a
locked row had started, and ended at 37.0 minutes, alone on the machine from 33 minutes on; the
faults ran from 37.2 to 39.3 minutes. The wall time fell by 3.5 minutes from the 44.4 of the run
of commit d1fc8dd, where the order of the configuration put the 45 VDDC-loss runs ahead of the
late-tap wake.

Against the plan's budget, scaled by 1.2 to this machine: about 249 CPU minutes against 216 (180
unscaled), 40.9 minutes of wall time against 30 (about 36 scaled), and a longest run of 12.1
minutes, the late-tap wake, within 14.4 (over the unscaled 12). Against the earlier budget of 150
CPU minutes and 10 a run (180 and 12 scaled) the CPU time and the longest run are missed too. The wall time is now set by the
locked rows' runs, which take about 25 minutes on eight cores before the late-tap wake can
start, that wake's 12 minutes, and the faults' 3. The budget stays open in ``signoff/pending``
after seven attempts: the four of "Run times of the CI runs of commits 575e352 and 339649f", the
program bench's step (fifth), the earlier read sequence (sixth, kept) and the order of the own
rows (seventh, kept). The benches' reads are what the rows ask for (every threshold trial, sample
and wake read is a read from power-down or a boot-load read), and no further cut was found that
leaves the figures and the coverage as they are.

The CI run of commit 4d4c415, whose changes since commit 26dfc15 are documents, a comment of the
configuration, the removed full-pattern row of ``signoff/pending`` and the step check's own
configuration, was made in the same way. It took 40.4 minutes and ended ``SIGNOFF PASS`` on both
configurations (2387 s for the macro, of which 2182 s of spec runs and 205 s of faults, and 27 s
for the sense column), with a ``spec/values.csv`` identical to that of the run of commit 26dfc15
in both. Sampled in the same way it took about 247 CPU minutes; its longest runs were the
power-down wake case (11.7 minutes) and the late-tap wake (11.5), which again started at 25.0
minutes and ended at 36.5.

A cell selected onto a charged bitline
--------------------------------------

The reads of a wake launched at the capture edge of the read before. At that edge the sequencer
switched the row lines to the new row and raised PCG together, while the bitline still held the
last read's level, about 2 to 2.6 V behind a blown link. The newly selected cell's 12 um channel
then emptied the bitline through its link much faster than the 1 um precharge device of the
front end (MN6) could, and an unblown link carried a pulse of well over 1 mA. The current at the
end of the read, which the column-read bench took from a read from power-down, stayed at 52 to
87 uA, so CI passed: that bench began each read with the bitline held at 0 V by EN, and the wake
and memory benches, which read back to back, measure no link current during reads.

The column-read bench now reads row 0 from power-down, then row 1 at 100 kOhm and row 0 again,
back to back at the sequencer's timing, and gives the worse of the two row-0 reads. Run at the
timing of commit ee949f2 (``signoff sim signoff/achene_trim.toml column_read --corner ff --at
temp=-40``, tree of commit 0d599f8), the read after row 1 took 1691.9 uA through the unblown link,
with the bitline at 2.574 V at its launch, against 86.77 uA from power-down.

Ways of ordering the read that were weighed:

- The row rising at the falling edge in the middle of the precharge, with LOAD a cycle after the
  launch. This keeps reads two cycles apart but shortens LOAD from 150 to 100 ns, and the tap 7
  reads of the access bench capture only 33.1 ns after their latch outputs settle. Dropped.
- A delay on the rise of every RWL, or on the release of the precharge device. Both race an
  analog delay against the row driver over the corners, and once LOAD is on the bitline climbs
  at about 0.26 V/ns (63 uA into 245 fF) until the cell conducts. Dropped.
- An idle cycle between the reads of a sequence, with every row low and PCG high. Kept.

Every row line now falls at its read's capture edge, and a read of a sequence launches one
cycle after that edge. A new flip-flop, ``precharge``, is set by the capture edge of a sequence's
read and by every launch, and PCG is ``precharge && !half``; in the idle cycle the bitlines are
therefore held at 0 V for a whole cycle before the next row rises, and for half a cycle more
with the row up, as in every read from power-down. Reads from power-down keep their timing, so
RD's access time and the fixture benches' single reads do not move. HOLD still falls half a
cycle after the capture edge and keeps the latch outputs across it. A wake takes 62 cycles to
VALID when tap 0 passes and 80 when only tap 7 does, against 44 and 56. The wake bench now stops
at 9 us at most (7.5 us before), and the power-down bench's windows after its wake move 1.8 us
later.

Runs on the tree of commit 0991370 (one corner each while working):

- ``column_read --corner tt,ss,ff,sf,fs`` (both temperatures): 51.41 to 86.57 uA right after the
  blown row and 51.57 to 86.77 uA from power-down, with the bitline within 9 uV of 0 V at the
  launch after having been at 1.93 to 2.57 V at row 1's capture. The reads from power-down moved
  by at most 0.05 % (68.354 against 68.389 uA at tt and -40 C), row 1 of the column being 100 kOhm
  now in place of unblown.
- ``bash tests/logic/run_logic.sh``: failures 0, reset_unknown_outputs 0 (4,177 reads timed). The
  bench takes a launch at the row lines and checks that no row rises on bitlines that LOAD has
  charged without a whole cycle of rows low and PCG high or EN low since; against the RTL of
  commit 0d599f8 that check alone fails 1411 times. The planted faults no_margin_tap (1411
  failures) and spare_wrong_column (68) are still caught.
- ``wake --corner tt``: 6.184 us, 0 bit errors, tap 1, REPAIR 22, boot current 0.482 mA (2.98 nC
  a wake, against 0.671 mA and 2.94 nC over the 4.38 us of two-cycle reads), hold 58.6 ns, setup
  105.9 ns; with 2 pF, taps 0 and 1 fail, tap 3 kept, 0 errors, 6.784 us.
- ``access --corner tt``: 403.95 ns, hold 107.45 to 108.07 ns, setup 63.87 to 88.37 ns.
- ``memory --corner tt``: both cases 0 errors and 0 disturbed links.
- ``powerdown --corner ff``: VALID at 7.904 us, 0.123 uA after the wake, 0.116 uA with VDDC off,
  0.123 uA after the ramp in reset.

Run times of the CI run of commit 0991370
-----------------------------------------

The CI run of commit 0991370, which carries the reads three cycles apart and the column-read
bench's three reads, was made as the earlier ones: a clean clone with ../shared beside it as a
read-only copy, an empty HOME, eight cores, nothing else running, and the CPU time of each
process in the clone sampled from ``/proc`` every 5 s (the flow not counted). It took 60.1
minutes and ended ``SIGNOFF PASS`` on both configurations: 3146 s of spec runs and 410 s of
faults for the macro (34 of 34 spec items, 4 of 4 faults) and 25 s for the sense column.

CPU minutes of the run of commit 0991370, by bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Runs
     - Longest run
   * - wake
     - 102.9
     - 6
     - 17.7 (sf)
   * - threshold
     - 55.4
     - 10
     - 6.4 (tt, -40 C)
   * - vddc_loss
     - 39.5
     - 45
     - 2.2 (ff, 1 us fall)
   * - access
     - 36.4
     - 10
     - 4.1
   * - mismatch
     - 31.2
     - 30
     - 1.4
   * - memory
     - 24.6
     - 2
     - 14.7 (case 1)
   * - powerdown
     - 19.5
     - 2
     - 18.5 (the wake case)
   * - column_read, with the load fault's reruns
     - 27.4
     - 20
     - 1.6
   * - model, with its fault's reruns
     - 10.8
     - 10 and their block runs
     - 1.4
   * - program and program_bound
     - 5.7
     - 43
     - 0.2
   * - sense_read and the rest
     - 2.9
     -
     -

That is about 357 CPU minutes with the faults, against about 249 in the run of commit 26dfc15.
Part of it is this change: a wake now simulates 62 cycles in place of 44 and the power-down
bench 1.8 us more, and the column-read bench three reads over 1000 ns in place of one over
550 ns. The benches whose decks did not change took longer too: threshold 55.4 against 44.9
CPU minutes, mismatch 31.2 against 24.0 and VDDC loss 39.5 against 31.2, about a quarter more,
with the same figures to the printed digit; no run here isolates whether the machine or the load
caused that. The late-tap wake, an own row, started at 35.7 minutes, once the last run of a
locked row had started, and ended at 52.6 minutes; the faults ran from 52.8 to 59.5 minutes.
Against the budget (150 CPU minutes, 10 a run and 30 minutes; the plan's 180 and 12 a run, 216
and 14.4 scaled to this machine) every figure is missed, and the row stays open in
``signoff/pending``.
