achene-trim datasheet
=====================

achene-trim is a 224-bit one-time-programmable eFuse macro on SKY130 for the trim codes of a
power-management chip. On each wake from sleep it calibrates its own sense timing, reads its
repair row and all 16 data rows into a trim register, with a spare column in place of a repaired
one, checks two reference columns, raises VALID and returns to a power-down state. A byte
program loop verifies every bit between pulses and repairs a column that will not program. Each bit is an NMOS-diode eFuse cell: an isolated ``nfet_g5v0d10v5`` in deep
n-well with a ``res_generic_po`` link. A program pulse drives the cell's own n+/p-well source
junction from its source line, so the transistor's channel is never in the program path, and a
read uses the channel, so no diode drop sits in the read path.

Every figure in this datasheet names the run that made it and says whether it comes from the
model, from schematic netlists, or from the drawn sense column's extracted netlist. Only a last
line of ``SIGNOFF PASS`` from ``signoff run`` signs the macro off. The section "What is not met
or not built" lists what this release does not cover.

Block diagram
-------------

::

             VDDC (1.62-1.98 V)              |  VDDR (3.0-3.6 V), VPP (3.9 V in program)
                                             |
   WAKE RD VERIFY PGM BYTE ------> sequencer --> kit buffers --> up-shifters --> RWL drivers (17)
   ADDR DIN CLK RSTN               (logic)   |                               --> WWLb drivers (17)
                                             |                               --> SL drivers (15)
   TRIM[223:0] VALID CAL_FAIL <------+       |                                        |
   REF_ERR CAL_TAP BUSY PGM_FAIL     |       |      VREF divider --+          17 x 17 fuse array
   REPAIR                            |       |      (fast start)   |   14 data, S, REF0, REF1 columns
   DOUT[13:0] <-- 17 flip-flops <-- down-shifters <-- 17 StrongARM latches <-- bitline front ends
             (in the sequencer)              |                     ^
                                             |      replica bitline --> SAEN delay (8 taps)

The array has 17 rows and 17 columns. Fourteen columns hold data in rows 0 to 15, the spare
column S can take the place of one of them, and row 16, the repair row, holds the repair code
three times. REF0 holds unblown fuses and REF1 a 12 kOhm ``res_high_po`` resistor in each row,
which stands for the weakest accepted blown fuse. Each column has a bitline front end (precharge to 0 V and a 52 kOhm ``res_high_po`` load),
a StrongARM latch that compares its bitline with VREF, and a down-shifter into the core domain.
VREF comes from a gated ``res_high_po`` string with a normal-read tap near 0.128 VDDR and a
program-verify tap near 0.257 VDDR (divider block run of the ``model`` bench, schematic, CI run of
commit d1fc8dd), and a copy at a tenth of its resistance that charges VREF
during the first cycles of a read. SAEN fires from a replica bitline through an eight-tap delay
line. The sequencer, the output flip-flops and the trim register are synthesised logic on VDDC.

.. image:: layout.png
   :width: 45 %

The drawn sense column, 175.3 by 283.3 um (49,650 um2, ``signoff run
signoff/sense_column.toml`` on commit 0b8c262): the seventeen cells, each with MN1 as two gates on
one drain and a butted p+ tap outside each source, the front end, the latch, the divider taps and
the replica bitline (``layout/sense_column.tcl``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - in
     - core
     - clock, 10 MHz
   * - RSTN
     - in
     - core
     - reset, active low, asserted at once and released through two flip-flops; holds the
       macro in power-down
   * - WAKE
     - in
     - core
     - a rising edge starts calibration and boot-load; may be asynchronous to CLK
   * - RD
     - in
     - core
     - a rising edge reads row ADDR[7:4] into DOUT
   * - VERIFY
     - in
     - core
     - selects the program-verify tap for RD
   * - PGM
     - in
     - core
     - a rising edge starts a byte program with BYTE high, or one program pulse (for test)
   * - BYTE
     - in
     - core
     - selects the byte program for PGM
   * - ADDR[7:0]
     - in
     - core
     - byte ADDR[4:0] (0 to 27) with BYTE; otherwise row ADDR[7:4] and column ADDR[3:0] (0 to
       13, 14 for the spare column)
   * - DIN[7:0]
     - in
     - core
     - the whole byte to program; DIN[0] alone for a single pulse, where 1 blows the addressed
       fuse
   * - DOUT[13:0]
     - out
     - core
     - data of the last row read, with the spare column in place of the repaired column
   * - TRIM[223:0]
     - out
     - core
     - trim register, row r and column c at bit 14 r + c
   * - VALID
     - out
     - core
     - TRIM holds a wake's data, read with a passing calibration, correct reference bits and a
       legal repair code
   * - CAL_FAIL
     - out
     - core
     - no delay tap passed calibration; tap 7 is used
   * - REF_ERR
     - out
     - core
     - a reference bit read wrong during boot-load, the repair row's included
   * - PGM_FAIL
     - out
     - core
     - the last byte program left a bit that does not read as DIN after every pulse and repair
       it was allowed
   * - REPAIR[4:0]
     - out
     - core
     - repair code in use: REPAIR[4] enables, REPAIR[3:0] is the data column that the spare
       column replaces; 0 with no code or an illegal one
   * - CAL_TAP[2:0]
     - out
     - core
     - delay tap in use, 7 after reset
   * - BUSY
     - out
     - core
     - a sequence, a program pulse or a byte program is running
   * - VDDR
     - supply
     -
     - read supply
   * - VPP
     - supply
     -
     - program supply: 3.8 to 4.0 V while you program, tied to VDDR otherwise
   * - VDDC
     - supply
     -
     - core supply
   * - VSS
     - supply
     -
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Read supply VDDR
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Core supply VDDC
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Program supply VPP, program mode
     - 3.8
     - 3.9
     - 4.0
     - V
   * - Program supply VPP, other modes
     -
     - VDDR
     -
     - V
   * - Temperature
     - -40
     -
     - 85
     - C
   * - CLK frequency
     -
     - 10
     - 10
     - MHz

The macro was simulated at the five corners of its sign-off: tt (3.3 V, 27 C), ss (3.0 V,
-40 C, high resistors and capacitors), ff (3.6 V, 85 C, low resistors and capacitors), sf
(3.6 V, -40 C) and fs (3.0 V, 85 C), with VDDC at 1.8, 1.62, 1.98, 1.62 and 1.98 V.

Modes and sequences
-------------------

You control the macro with single rising edges on WAKE, RD and PGM. Each is accepted only while
BUSY is low, and each must be seen low after reset before a rise counts. ADDR, DIN and VERIFY
are registered at the edge that accepts PGM or RD. WAKE, RD and VERIFY are ignored while PGM is
high.

WAKE passes a two-flop synchroniser, so you may drive it from the sleep controller's own clock.
A rise of WAKE is accepted at the third rising CLK edge after it, when BUSY is low at that edge.
Keep WAKE high for at least one CLK period, because a shorter pulse starts a wake only when an
edge happens to sample it. RD and PGM are taken at once, so an RD raised together with WAKE runs
and the WAKE is lost. RSTN clears the macro at once and is released through two flip-flops:
hold it low across at least one rising CLK edge, and raise WAKE, RD or PGM only after the third
edge that follows its release.

Power-down
    After reset and after every sequence the read domain draws almost nothing: the divider and
    the front ends are gated off, every row line is low and the latches are reset. VDDC may be
    removed while VDDR stays up. TRIM keeps its contents only while VDDC is present.

Wake
    A rising edge of WAKE raises the read domain with the divider's fast copy for two cycles,
    then reads row 0 at taps 0, 1 and on until REF0 reads 0 and REF1 reads 1. The first passing
    tap plus one, at most 7, is kept in CAL_TAP. If no tap passes, CAL_FAIL is set and tap 7 is
    used. The repair row (row 16) is read next, and the bitwise majority of its three copies of
    the repair code is taken as the code in use and shown on REPAIR. The 16 data rows are then
    read into TRIM, with the spare column in place of the column that an enabled code names,
    and the reference bits of every row are checked. VALID rises if calibration passed, no
    reference bit was wrong (otherwise REF_ERR) and the code is legal, and the macro returns to
    power-down. An enabled code that names a column above 13 is illegal: REPAIR reads 0 and
    VALID stays low. The reads of a wake launch three cycles apart, one cycle after the capture
    edge of the one before. In that cycle every row line is low and the bitlines are precharged
    to 0 V, so that no cell is selected onto a bitline still charged by the last read, and HOLD
    keeps the latches across the capture edge. A wake takes 62 cycles from the WAKE rise to VALID
    when tap 0 passes and 80 when only tap 7 does, three of them in the synchroniser and the edge
    detector.

Read
    A rising edge of RD reads row ADDR[7:4] at CAL_TAP into DOUT, from power-down, in four
    cycles of BUSY. The first cycle charges VREF with the fast copy. The read launches on the
    next edge: the bitlines precharge for half a cycle, the loads switch on, the replica bitline
    trips, the kept tap fires SAEN, and the output flip-flops capture the latches on the second
    edge after the launch, where the row line falls. DOUT takes the spare column in place of the
    column that the code of the last wake or byte program names. Before any wake, CAL_TAP is 7
    and no code is in use.

Verify
    RD with VERIFY high reads at the program-verify tap. A blown fuse that reads 1 in a verify
    read has at least the verify threshold (see the results) and keeps a margin over the normal
    read threshold for drift.

Byte program
    With BYTE high, a rising edge of PGM programs byte ADDR[4:0] with DIN[7:0]. Bit i of byte b
    is trim bit 8 b + i, in row (8 b + i) div 14 and column (8 b + i) mod 14, so a byte lies in one
    row or spans two. The macro reads the repair row and takes the code in use. For each 1 of
    DIN it reads the bit's row at the verify tap and, while the bit reads 0, gives a pulse and
    reads again, at most four pulses a bit. A bit that still reads 0 is a failed bit, and its
    column is repaired (below). After the last bit the byte's rows are read at the normal tap,
    and every bit must equal DIN, zeros too, or PGM_FAIL is set. DIN is the whole byte, so set
    the bits of the byte that are programmed already. BUSY stays high to the end. A byte of k
    ones on good links takes about k (200 + 33) cycles, 23.3 us a one at 10 MHz.

Repair
    A failed bit in data column C, with no code enabled, moves C to the spare column S in an
    order that an RSTN or a loss of VDDC at any point leaves as either no repair or a complete
    one. Every data row is read at the normal tap and S is programmed through the loop wherever
    C reads 1 and in the failed bit's row. Every row is read again and S must equal C. The column
    fields of the three copies of the code are written, then the three enable bits, each read
    back at the verify tap until the copies' majority equals the code; a code bit in column C
    itself is skipped, since the majority needs only two copies. The byte then goes on with C in
    S. A repair adds at most 16 reads and 17 programs of S, two reads of every row and 15
    programs of the code, about 0.85 ms. PGM_FAIL is set if a code is already enabled and another
    column fails, if a bit of S fails, if S differs from C, or if the majority cannot be made
    right. A field left without its enables by an interrupted repair is finished by the next
    byte whose failed bit lies in the same column.

Program pulse (for test)
    With BYTE low, a rising edge of PGM gives one pulse to row ADDR[7:4], column ADDR[3:0] (14
    for S) when DIN[0] is 1. The macro raises WWLb on the 16 unselected rows, waits two cycles,
    drives SL of the addressed column for 200 cycles (20 us), drops SL, holds the row lines for
    5 cycles and releases WWLb over 8 more, about 215 cycles of BUSY. The byte program gives
    every pulse in the same order. The 20 us pulse is the program time of Table 5 in "Design of
    an NMOS-Diode eFuse OTP Memory IP for CMOS Image Sensors" (Lee, Ha and Kim, 2016). If VDDC
    is lost during a pulse, SL falls before WWLb is released, so no unselected cell is disturbed
    (results below).

Programming the part
--------------------

Program the trim word once, on the tester or in the application, in this order:

1. Bring up VDDR (3.0 to 3.6 V) and VDDC (1.62 to 1.98 V) with VPP tied to VDDR, and hold RSTN
   low across at least one rising CLK edge. Release RSTN and wait three CLK edges.
2. Raise VPP from VDDR to 3.9 V (3.8 to 4.0 V) while the macro is idle and PGM is low. The
   memory bench raises VPP with the other supplies, from 0 V in 100 ns, and holds it at 3.9 V;
   no bench moves VPP between VDDR and 3.9 V, and none runs it below VDDR.
3. For each byte that holds a 1, set ADDR[4:0] to the byte, DIN[7:0] to the whole byte and BYTE
   high, raise PGM for one cycle, and wait until BUSY falls. Bytes of zeros need no program.
4. After each byte, read PGM_FAIL. If it is high, the byte could not be programmed even with
   the spare column: read its rows with RD to see which bits differ. You may repeat the byte
   once, since a repeat pulses only bits that still read 0, but a second PGM_FAIL means the
   part cannot hold the word and must be rejected.
5. Return VPP to VDDR while the macro is idle, then raise WAKE and check that VALID rises with
   CAL_FAIL and REF_ERR low, that TRIM holds the word, and that REPAIR reads 0 or names the one
   repaired column.

An RSTN or a loss of VDDC during a byte program ends it with SL down first and leaves any repair
either absent or complete, so you can start again at the same byte after the supplies are back.

After a wake, CAL_FAIL means that no sense delay read both references right: wake once more, and
if it repeats, do not use TRIM and reject the part. REF_ERR means that a reference bit read
wrong in some row, so a bit of that row may be wrong too: wake once more, and reject the part if
it repeats. VALID low with both flags low means an illegal repair code, which a byte program
never writes; reject the part.

Timing
------

Every core input is sampled on the rising edge of CLK. RD, PGM, VERIFY, ADDR and DIN are
synchronous, so you must meet their setup and hold times. WAKE passes a synchroniser and may
change at any time; its figures below hold for a WAKE launched from CLK. The figures are from
the routed sequencer, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with a 5 % derate, the worse corner of each (``flow`` bench, CI run of commit
0991370). BYTE and DIN[7:0] are constrained as RD, PGM and ADDR are.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 24

   * - Parameter
     - Min
     - Max
     - Source
   * - CLK period
     - 100 ns
     -
     - specification
   * - WAKE setup to CLK, launched from CLK
     - 0.29 ns
     -
     - routed logic
   * - WAKE hold after CLK, launched from CLK
     - 0.29 ns
     -
     - routed logic
   * - RD setup to CLK
     - 5.56 ns
     -
     - routed logic
   * - RD hold after CLK
     - 0.29 ns
     -
     - routed logic
   * - PGM setup to CLK
     - 4.96 ns
     -
     - routed logic
   * - PGM hold after CLK
     - 1.14 ns
     -
     - routed logic
   * - RSTN low, across a rising CLK edge
     - 1 cycle
     -
     - sequencer
   * - RSTN release to the first request
     - 3 edges
     -
     - sequencer
   * - ADDR, DIN, BYTE, VERIFY, RSTN release: valid after CLK
     -
     - 30 ns
     - constraint of the flow, met
   * - Outputs: valid after CLK
     -
     - 70 ns
     - constraint of the flow, met
   * - RD to DOUT (access time), from an RD change just after a CLK edge
     -
     - 404.14 ns
     - extracted column
   * - WAKE to VALID (wake time)
     -
     - 6.18 us
     - extracted column
   * - PGM to BUSY low, one program pulse
     -
     - 21.5 us
     - sequencer count
   * - PGM to BUSY low, byte program of k ones on good links
     -
     - k x 23.3 us
     - sequencer count
   * - PGM to BUSY low, byte program with a repair
     -
     - about 1 ms
     - sequencer count

The setup and hold figures round up the worst of the two corners (0.2837 and 0.2869 ns for WAKE,
5.5596 and 0.2866 ns for RD, 4.9551 and 1.1330 ns for PGM). The access time counts one cycle to
sample RD, one cycle of VREF fast start and 205 ns from the read's launch to DOUT. Because DOUT
changes on a clock edge, it is 403.95 ns at most corners and temperatures; the slowest DOUT bit
crossed at 404.14 ns at the worst (sf, 85 C).

Results
-------

Every figure is from the CI run of commit 0991370 (a clean clone with an empty HOME, eight cores,
60.1 minutes), in which both sign-off configurations ended ``SIGNOFF PASS``. Min and max are
over the five corners and, where a row asks for them, over -40 and 85 C; typical is tt. The boot
current and the charge of a wake are with the wake bench's pattern, blown links at 12 kOhm,
30 kOhm, 100 kOhm and 1 MOhm in turn; blown links near 12 kOhm draw more. At corners other than
tt they come from the same run's wake logs, where no row holds them. "Extracted" means the
drawn sense column's extracted netlist with the other blocks as schematics, "schematic" the
program path from schematics with its named series parts, "model" the bit-error model, "routed
logic" the sequencer after the flow, and "RTL" the sequencer in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 34 9 12 9 8 14 14

   * - Figure
     - Min
     - Typical
     - Max
     - Unit
     - Limit
     - Source
   * - Read current, unblown fuse, from power-down and right after a 100 kOhm row
     - 51.6
     - 64.2 to 68.4
     - 86.8
     - uA
     - at most 100
     - extracted
   * - Normal-read threshold
     - 6.28
     - 7.15 to 7.64
     - 8.33
     - kOhm
     - 5 to 10
     - extracted
   * - Normal-read threshold, sense column alone
     - 6.17
     - 7.08 to 7.39
     - 8.21
     - kOhm
     - 5 to 10
     - extracted
   * - Program-verify threshold (stretch), VPP at the read supply and at 3.9 V
     - 14.92
     - 16.50 to 16.62
     - 17.48
     - kOhm
     - 12 to 18
     - extracted
   * - Access time, RD to DOUT
     - 403.95
     - 403.95
     - 404.14
     - ns
     - at most 500
     - extracted
   * - Wake to VALID, through the preset repair
     - 6.18
     - 6.18
     - 6.18
     - us
     - at most 20
     - extracted
   * - Mean boot-load current
     - 0.403
     - 0.482
     - 0.582
     - mA
     - at most 2 at tt
     - extracted
   * - Charge of one wake
     - 2.49
     - 2.98
     - 3.60
     - nC
     -
     - extracted
   * - Read-domain power-down current
     - 0.116
     -
     - 0.123
     - uA
     - at most 1 at ff
     - extracted
   * - Read errors, 30 mismatch samples at ss
     - 0
     -
     - 0
     -
     - 0
     - extracted
   * - Bit errors, byte programs through the loop and read back at tt (two runs)
     - 0
     - 0
     - 0
     -
     - 0
     - extracted
   * - Links beside the pulsed one above 100 uA, byte programs at tt
     - 0
     - 0
     - 0
     -
     - 0
     - extracted
   * - Bit errors, wake of the stored pattern through the preset repair
     - 0
     - 0
     - 0
     -
     - 0
     - extracted
   * - Tap kept with 2 pF on every bitline
     -
     - 3
     -
     -
     - at least 2 at tt
     - extracted
   * - Capture setup at the logic
     - 33.1
     - 63.9 to 88.4
     - 102.5
     - ns
     - at least 20
     - extracted
   * - Capture hold at the logic
     - 106.9
     - 107.4 to 108.1
     - 109.0
     - ns
     - at least 50
     - extracted
   * - Capture hold, every capture of a wake
     - 58.6
     - 58.6
     - 62.4
     - ns
     - at least 50
     - extracted
   * - Program current at 3.9 V, row 0 (stretch)
     - 13.07
     - 14.39
     - 16.11
     - mA
     - 10 to 30
     - schematic
   * - Program current at ss and -40 C, VPP 3.9 V
     -
     - 13.07
     -
     - mA
     - at least 12
     - schematic
   * - Program current at ss and -40 C, VPP 3.8 V
     -
     - 12.61
     -
     - mA
     - at least 10
     - schematic
   * - Program current, 30 mismatch samples at ss and -40 C
     - 11.34
     -
     - 14.77
     - mA
     - at least 10
     - schematic
   * - Program current, row 15
     - 12.81
     - 14.05
     - 15.71
     - mA
     - 10 to 30
     - schematic
   * - Link current with the NPN at every cell, ff, VPP 3.9 and 4.0 V
     - 19.63
     -
     - 20.30
     - mA
     - at most 30
     - schematic
   * - Unselected link current, the same runs
     - 25.1
     -
     - 25.3
     - uA
     - at most 100
     - schematic
   * - Unselected link current, VDDC lost in a pulse
     - 10.1
     - 10.5 to 12.6
     - 14.0
     - uA
     - at most 100
     - schematic
   * - The same, 30 mismatch samples at tt
     - 10.7
     -
     - 12.7
     - uA
     - at most 100
     - schematic
   * - Model threshold against transistors
     - 0.61
     - 1.11
     - 2.02
     - %
     - at most 10
     - model
   * - Bit-error rate, blown fuse at 12 kOhm, extrapolated bound
     - 1e-12
     - 1e-12
     - 1e-12
     -
     - at most 1e-9
     - model
   * - Bit-error rate, stated blown distribution
     - 1.6e-07
     - 8.2e-07
     - 2.5e-06
     -
     - at most 1e-5
     - model
   * - Setup slack, routed logic
     - 2.266
     - 2.266
     - 2.266
     - ns
     - at least 0
     - routed logic
   * - Hold slack, routed logic
     - 0.116
     - 0.116
     - 0.116
     - ns
     - at least 0
     - routed logic
   * - Routing violations
     - 0
     - 0
     - 0
     -
     - 0
     - routed logic
   * - Failed checks, sequencer bench
     - 0
     - 0
     - 0
     -
     - 0
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0
     - 0
     -
     - 0
     - RTL

The read threshold holds two values at each place, with the fifteen neighbours of the read cell
unblown and open, and the verify threshold two, with VPP at the read supply and at 3.9 V. The
program current is at 3.9 V at every corner unless a row says otherwise. The byte programs run
at tt with a 10-cycle pulse. The crossing corners of the program path are in the design notes
("Crossing corners of the program path"): 11.33 mA at the least, at ss, 3.0 V and 85 C, row 15.

Bit-error rate
--------------

A read decides a bit by comparing the bitline, charged through the 52 kOhm load towards the
divider of load and cell path, with VREF when SAEN fires. The macro's Python model
(``model/fuse_read.py``) holds that comparison in closed form and gives the threshold and the
chance that a link of a given resistance is read wrong. Its parameters come from block
simulations made at each corner (``model`` bench): the divider tap and VREF at SAEN, the load,
the unblown cell's path, the bitline capacitance, the SAEN time at each tap, the latch offset in
the drawn column, the latch's offset spread over ten mismatch samples, and a ``.noise``
estimate of the noise at the latch inputs. Ten samples leave the spread uncertain, so the model
takes the upper 95 % confidence bound of the offset sigma, 1.645 times the sample sigma for ten
samples (chi-square with nine degrees of freedom), and joins it with the noise estimate. The noise figure is an estimate: ngspice has no
periodic noise analysis, so it is the noise of the networks that the latch samples, and the
input pair's own noise during the decision is not in it.

Post-program resistance is not given by the references for this fuse, so the distribution below
is an assumption. The model reads it from ``model/fuse_distribution.toml``, where you can put
your own process data in its place.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Population
     - Median
     - Sigma of ln R
     - Weight
   * - blown links, body
     - 100 kOhm
     - 0.5
     - 1 - 1e-4
   * - blown links, low tail
     - 12 kOhm
     - 0.2
     - 1e-4
   * - unblown links
     - 53 Ohm
     - 0.32
     -

.. list-table::
   :header-rows: 1
   :widths: 8 13 13 9 12 16 14 15

   * - Corner
     - Model threshold (kOhm)
     - Transistors (kOhm)
     - Error (%)
     - Latch offset (mV)
     - Offset sigma, sample / upper 95 % (mV)
     - Margin at 12 kOhm (sigma)
     - BER, distribution
   * - tt
     - 7.311
     - 7.231
     - 1.11
     - -1.32
     - 7.54 / 12.41
     - 16.2
     - 8.2e-07
   * - ss
     - 7.977
     - 7.870
     - 1.36
     - -1.04
     - 7.51 / 12.35
     - 11.9
     - 2.5e-06
   * - ff
     - 6.526
     - 6.437
     - 1.38
     - -1.61
     - 7.46 / 12.28
     - 22.7
     - 1.6e-07
   * - sf
     - 7.223
     - 7.080
     - 2.02
     - -2.01
     - 7.57 / 12.46
     - 17.2
     - 6.9e-07
   * - fs
     - 7.431
     - 7.386
     - 0.61
     - -0.86
     - 7.46 / 12.28
     - 14.5
     - 1.0e-06

The transistor threshold is the sense column's own search on its extracted netlist at the same
corner and at the corner's temperature, and the latch offset is the drawn latch's (CI run of
commit d1fc8dd, ``model`` bench). The noise estimate at the latch inputs is 0.23 to 0.32 mV rms,
some 40 times below the upper bound of the offset sigma.

The model's threshold agrees with the threshold search on the extracted column to within
2.02 % at every corner (locked row model_agreement, at most 10 %). A blown fuse at the
weakest accepted value, 12 kOhm, sits 11.9 (ss) to 22.7 (ff) sigma above the decision level. A
normal tail that far out is extrapolated well beyond what ten samples show, so the model states
any rate below 1e-12 as 1e-12, and ``model.ber_weakest`` is that extrapolated bound at every
corner. A blown fuse drawn from the distribution above is read wrong with a probability of at
most 2.5e-6 (``model.ber_tail``, at ss), most of it from the assumed low tail. With 112 blown
bits in a trim word that is about 3 in 10,000 of parts with a bit error.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the values, logs and waveforms that
``signoff run`` wrote in the CI run of commit 0991370.

.. image:: threshold_temperature.png
   :width: 48 %

.. image:: read_current.png
   :width: 48 %

Normal-read threshold (left) and the read current of an unblown fuse (right) at -40 and 85 C at
each corner, extracted sense column, with the neighbours unblown. The search at tt and at sf
ended on the same bracket, so the two threshold lines lie on each other.

.. image:: wake_sequence.png
   :width: 90 %

A wake at tt, from the wake bench's own waveforms: WAKE, EN and VALID in the core domain, SAEN,
the bitline of column 0 (the drawn column) against VREF, that column's latch output as the core
receives it, and CAL_TAP. After the synchroniser and two cycles of VREF fast start, two
calibration reads (taps 0 and 1), the repair row and sixteen boot reads follow three cycles
apart. SAEN stays up until half a cycle after each capture edge, and the bitline is back at 0 V
for a cycle before each next row rises. Calibration keeps tap 1, and VALID rises at 6.18 us.

.. image:: bit_error_rate.png
   :width: 48 %

The model's chance that a blown fuse of a given resistance reads 0 at each corner. The dashed
line is the weakest accepted blown fuse, 12 kOhm.

.. image:: tail_weight_error_rate.png
   :width: 48 %

The error rate of blown links at tt against the weight of the distribution's low tail at
12 kOhm, with the parts of the body and of the tail (model bench at tt). It reaches the row's
limit of 1e-5 at a weight of about 2.2e-3, some 22 times the assumed 1e-4.

.. image:: programming_yield.png
   :width: 48 %

The model's programming yield of a trim word of 112 ones, eight in each data column, against the
probability p that a link fails to blow, with and without the spare column S
(``model/programming_yield.py``, in closed form, with dead links taken as independent). Without
S every one of the 112 links must blow, so a part is lost with a probability of about 112 p.
With S one data column may hold dead links and moves to S, provided that the links of S it needs
blow and that every 1 of its repair code is written in at least two of the three copies, so the
loss falls to about 6,900 p squared (0.0068 % in place of 1.1 % at p = 1e-4). S and the repair
row are not built in this release, and the curve needs no sign-off run. No row gates it, because
no measured blow-failure rate is at hand.

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block. The latches are clocked
StrongARM comparators, VREF is a resistor divider from VDDR, the delay line and the level
shifters are static logic, and no bias current is generated inside the macro. No stability or
start-up row applies.

What is not met or not built
----------------------------

The rows and records below are not met or not covered in this release.

- The program current over mismatch, at VPP 3.8 V and at the crossings of the corners outside
  the locked set comes from the program bench alone (one column's program path from
  schematics with the named parts of the drawn cell), not from the whole macro.
- The WWLb pull-down is not in saturation during a pulse at ss and -40 C (0.154 V across it
  against a VDSAT of 0.91 V), so the series path, not the pull-down, sets the program current.
- Only the sense column is drawn. The other columns, the drivers, the level shifters and the
  core buffers are simulated from schematics with estimated wire loads, and the sequencer is
  the RTL in co-simulation. The routed sequencer is timed in the flow but not simulated with the
  analog blocks.
- The post-program resistance distribution of the error rates is an assumption, and the noise
  figure is a ``.noise`` estimate without the latch input pair's own noise.
- The full 224-bit program-and-read pattern ran at tt only, in eight parts, each programming two
  rows with the rows before it preset as blown at 12 kOhm, outside CI, on the 16-row array
  before the spare column; it was not run again on this release. The repair of a dead link on
  transistors ran once, at tt, outside CI, on the cell before it was drawn with two gates.
- The byte program runs on transistors only at tt, with a 10-cycle pulse in place of 200 cycles,
  and the repair only in the logic bench and the one record. The macro drawn at pitch, with
  every shared block and row slice extracted, is not built; the drawn block is the sense column.
- The couplings of the unshielded tracks under the drawn latch's input risers (about 0.3 to
  1.1 fF from VREF and BL to SAEN, the latch output and RBL) are not carried in the schematic
  columns.
- The unselected-link current of the VDDC-loss bench moves with the simulator's step (5.37 uA at
  the shipped step and 6.55 uA with a coarser one at the 1 us fall), far inside its 100 uA.
- The sign-off takes longer than the specification's 30-minute aim for CI, and more CPU time
  than the plan's budget, on the machine that made these runs (see the design notes).
