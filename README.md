# achene-trim

achene-trim is a 17 x 17 NMOS-diode eFuse one-time-programmable macro on SKY130. It holds the
224 trim bits of a power-management chip in 14 data columns of 16 rows, with a spare column that
can replace one data column and a repair row that names it, reloads them at every wake from duty-cycled sleep, and
then returns to a power-down state that draws almost nothing. Each cell is an isolated
`nfet_g5v0d10v5` in deep n-well with a `res_generic_po` link drawn as a dog-bone. Programming
drives SL, the isolated p-well, to 3.9 V and pulls the row line low, so the link current flows
through the cell's own n+/p-well source junction; reading uses the channel, so no diode drop sits
in the read path. Two reference columns hold an unblown fuse
and a 12 kOhm `res_high_po` resistor, which stands for the weakest accepted blown fuse. A byte
program loop verifies every bit between pulses and moves a column that will not program to the
spare column.

```
           VDDC (1.62-1.98 V)              |  VDDR (3.0-3.6 V), VPP (3.9 V in program)
                                           |
 WAKE RD VERIFY PGM BYTE ------> sequencer --> kit buffers --> up-shifters --> RWL drivers (17)
 ADDR DIN CLK RSTN               (rtl/)    |                               --> WWLb drivers (17)
                                           |                               --> SL drivers (15)
 TRIM[223:0] VALID CAL_FAIL <------+       |                                        |
 REF_ERR CAL_TAP BUSY PGM_FAIL     |       |      VREF divider --+          17 x 17 fuse array
 REPAIR                            |       |      (FAST start)   |   14 data, S, REF0, REF1 columns
 DOUT[13:0] <-- 17 flip-flops <-- down-shifters <-- 17 StrongARM latches <-- bitline front ends
           (in the sequencer)              |                     ^
                                           |      replica bitline --> SAEN delay (8 taps)
```

## Results

Only `SIGNOFF PASS` from `signoff run` is signed off. The project has two configurations:
`signoff/achene_trim.toml` holds every row of the macro, and `signoff/sense_column.toml` holds
the drawn sense column on its own. Every figure below is from the CI run of commit 0991370 (a
clean clone with an empty HOME, eight cores, 60.1 minutes), in which both configurations
ended `SIGNOFF PASS`. `doc/datasheet.rst` is the user guide of the macro and holds the same
figures with their min, typical and max.

The drawn sense column ended `SIGNOFF PASS`: zero DRC errors in KLayout's and Magic's rules, an
LVS match, and its normal-read threshold on the extracted netlist. Its 17 cells each hold MN1 as
two gates on one drain with a butted p+ tap outside each source.

| Row (sense column) | Limit | Result (extracted) |
|---|---|---|
| column_threshold | 5 to 10 kOhm at tt, ss and ff, -40 and 85 C | 6.17 to 8.21 kOhm, met |

In the macro's benches the sense column is the drawn column's extracted netlist; the other
columns (S among them), the drivers, the level shifters and the core buffers are schematics,
and the sequencer, with the output flip-flops, is the RTL in co-simulation.
`signoff/achene_trim.toml` ended `SIGNOFF PASS`: every row is met and all four of its planted
faults were caught.

| Row | Limit | Result (CI run of commit 0991370) |
|---|---|---|
| read_current (extracted) | at most 100 uA, every corner, -40 and 85 C | 51.6 to 86.8 uA, the worse of a read from power-down and one right after a 100 kOhm row, met |
| read_threshold (extracted) | 5 to 10 kOhm, every corner, -40 and 85 C | 6.28 to 8.33 kOhm with the neighbours unblown and open, met |
| access_time (extracted) | at most 500 ns, every corner, -40 and 85 C | 403.95 to 404.14 ns, met |
| wake_time (whole macro, extracted column) | at most 20 us, every corner | 6.18 us (62 cycles) at every corner, through the preset repair, met |
| boot_current (whole macro, extracted column) | at most 2 mA at tt | 0.482 mA, 2.98 nC a wake, met (0.40 to 0.58 mA over the corners), with the wake bench's pattern, blown links at 12 kOhm, 30 kOhm, 100 kOhm and 1 MOhm in turn; blown links near 12 kOhm draw more |
| function_corners (whole macro, extracted column) | no bit error, every corner | 0 errors at every corner with S in place of column 6, which holds the complement of the pattern, met |
| mismatch_read (column fixture, extracted column) | no read error, 30 samples at ss | 0 errors in every sample, 145.4 to 152.3 mV of bitline margin, met |
| powerdown_current (whole macro, extracted column) | at most 1 uA at ff, 85 C | 0.123 uA worst of three cases in two runs, met |
| function_typical (whole macro, extracted column) | no bit error at tt | byte 1 across rows 0 and 1 through the loop, one bit sent to S by the preset repair, a weak link pulsed twice, a WAKE during the byte program ignored, rows 0 and 1 read back with 0 errors, met |
| model_agreement (model against extracted) | at most 10 % | 0.61 to 2.02 %, met |
| logic_bench, logic_reset (RTL in Icarus) | 0 | 0 failures in 35 cases (the loop and repair against the bench's array model), 0 unknown outputs, met |
| flow_setup_slack, flow_hold_slack (routed logic) | at least 0 ns, slow and fast corners, 5 % derate | 2.266 ns setup, 0.116 ns hold, met |
| flow_violations (routed logic) | 0 | 0, met |
| function_typical_reset (own row, whole macro, extracted column) | no bit error at tt | byte 5 cut by RSTN during its pulse, retried and read back with 0 errors, met |
| memory_disturbed_links, memory_disturbed_links_reset (own rows) | no link beside the pulsed one above 100 uA in a pulse, at tt | 0 in both runs, met |
| capture_setup (own row, whole macro, extracted column) | at least 20 ns, every corner, -40 and 85 C | 33.1 to 102.5 ns, met |
| capture_hold (own row, whole macro, extracted column) | at least 50 ns, every corner, -40 and 85 C | 106.9 to 109.0 ns, met |
| wake_capture_hold (own row, whole macro, extracted column) | at least 50 ns at every capture of a wake, every corner | 58.6 to 62.4 ns, met |
| calibration_late_tap, calibration_late_tap_errors (own rows, whole macro, extracted column) | with 2 pF on every bitline at tt: kept tap at least 2, no bit error | taps 0 and 1 failed, tap 3 kept, 0 errors, met |
| powerdown_reset_ramp (own row, whole macro, extracted column) | at most 1 uA at ff, 85 C, after the VDDR ramp in reset | 0.123 uA, met |
| vddc_loss_disturb (own row, schematic program path) | at most 100 uA in an unselected link | 10.1 to 14.0 uA, met |
| vddc_loss_mismatch (own row, schematic program path) | the same over 30 samples at tt | 10.7 to 12.7 uA, met |
| verify_threshold (stretch, extracted) | 12 to 18 kOhm, with VPP at the read supply and at 3.9 V | 14.92 to 17.48 kOhm, met |
| program_current (stretch, schematic program path) | 10 to 30 mA at 3.9 V | 13.07 to 16.11 mA, all from SL, met |
| program_current_margin, program_current_low_vpp (own rows, at ss and -40 C) | at least 12 mA at VPP 3.9 V, at least 10 mA at 3.8 V | 13.07 and 12.61 mA, met |
| program_current_mismatch (own row, 30 samples at ss and -40 C) | at least 10 mA in each | 11.34 to 14.77 mA, met |
| program_current_far_row (own row, row 15, every corner) | 10 to 30 mA | 12.81 to 15.71 mA, met |
| program_bound_current, program_bound_disturb (own rows, the kit's npn_05v5 at every cell, ff, VPP 3.9 and 4.0 V) | link at most 30 mA, unselected links below 100 uA | 19.63 and 20.30 mA, 25.3 uA at most, met |
| model_ber_weakest (own row, model) | at most 1e-9 | 1e-12 at every corner, an extrapolated bound, met |
| model_ber_tail (own row, model, assumed post-program distribution) | at most 1e-5 | 1.6e-7 to 2.5e-6, met |

All five planted faults were caught (four in the macro's configuration, one in the sense
column's). CI took 60.1 minutes in the run of commit 0991370 (52.4 minutes of the macro's rows,
6.8 of its faults, 25 s for the sense column), over the specification's 30-minute aim. The
macro's benches took about 357 CPU minutes with the faults' reruns, over the plan's budget of
180 (about 216 on this machine), and its longest run, the power-down bench's wake case, 18.5
CPU minutes against the plan's 12 a run (about 14 here). Wakes of 62 cycles in place of 44 and
the column-read bench's three reads account for part of the growth; the benches that did not
change took about a quarter more CPU time than in the run of commit 26dfc15 (design notes,
"Run times of the CI run of commit 0991370").

The cell now draws MN1 as two 6 um gates on one drain, each source with its own butted p+ tap,
which halves the p-well side of the program path, so the program current has the plan's margin
at ss and -40 C. The wider channel raised the normal-read thresholds by 0.15 to 0.34 kOhm and
the verify threshold to 17.48 kOhm at ss and -40 C. The WWLb pull-down is still in triode during
a pulse (0.154 V against a VDSAT of 0.91 V at ss and -40 C), so the series path sets the current.
The byte program and the repair run on transistors at tt with a 10-cycle pulse; the repair of a
dead column runs in the logic bench for each of the 14 data columns and once on transistors in
`make repair-record` (design notes, "The repair record").

## Getting started

achene-trim needs the sign-off tool `signoff` (the project's sign-off, installed on the
development machines), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with NumPy,
and the sky130A PDK under `$PDK_ROOT`. The datasheet's curves also need matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` means the
macro is signed off.

Run the main job, one wake of the whole macro at the typical corner:

    make wake

It prints a line from the sequencer for each calibration and boot read as the co-simulation
reaches it, about one every 30 s, and the wake's figures at the end. It also runs the late-tap
calibration case (2 pF on every bitline) beside it on a second core. On a fresh clone of the
tree of commit 47ca958, in a shell without PDK_ROOT and PDK and with an empty HOME, it took
11.0 minutes, the build included.

Run the tests of the project's own code (pattern, bit-count, capture-margin and step-check
scripts, the sequencer's self-checking bench and its reset test):

    make test

`make signoff` runs every bench at every corner, as CI does. `.ci/run` builds everything, runs
the tests and the whole sign-off, and prints `signoff/pending`. `make crossings`,
`make step-check`, `make full-pattern`, `make repair-record` and `make tail-sweep` are longer records, run outside CI,
and `make plots` draws the datasheet's curves from the last `make signoff`. The user guide of
the macro is `doc/datasheet.rst`.

## Planted faults

`signoff run` applies each patch in `tests/faults/` to a copy of the project and expects a check
to fail:

| Patch | Slip | Must fail |
|---|---|---|
| `half_bitline_load.patch` | a wiring slip that halves the bitline load, made alike in the schematic and the layout script | read_current |
| `load_unit_short.patch` | the bitline front end's schematic shorts one of its eight load units, the drawn column unchanged | model_agreement |
| `no_margin_tap.patch` | calibration keeps the first passing tap without its margin tap | logic_bench |
| `spare_wrong_column.patch` | the boot-load puts S in the column beside the repaired one | logic_bench |
| `tap_one_unit_off.patch` | the layout script draws the divider's normal-read tap switch one unit up the string | the sense column's LVS |

The patches are deliberate test bugs and are never part of the macro.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | core | 10 MHz clock |
| RSTN | in | core | asynchronous reset, active low, holds the macro in power-down |
| WAKE | in | core | a rising edge starts calibration and boot-load |
| RD | in | core | a rising edge reads row ADDR[7:4] into DOUT |
| VERIFY | in | core | selects the program-verify tap for RD |
| PGM | in | core | a rising edge starts one program pulse, or a byte program with BYTE high |
| BYTE (`byte_mode`) | in | core | selects the byte program for PGM |
| ADDR[7:0] | in | core | row ADDR[7:4] and column ADDR[3:0] (0 to 13, 14 for S, 15 for none); byte ADDR[4:0] (0 to 27) with BYTE |
| DIN[7:0] | in | core | the byte to program; DIN[0] alone for a single pulse, where 1 blows the addressed fuse |
| DOUT[13:0] | out | core | data of the last row read, with S in place of the repaired column |
| TRIM[223:0] | out | core | trim register, row r and column c at bit 14 r + c |
| VALID | out | core | TRIM holds data read with a passing calibration, correct reference bits and a legal repair code |
| CAL_FAIL | out | core | no delay tap passed |
| REF_ERR | out | core | a reference bit read wrong during boot-load, the repair row's included |
| PGM_FAIL | out | core | the last byte program left a bit that does not read as DIN |
| CAL_TAP[2:0] | out | core | tap in use (7 after reset) |
| REPAIR[4:0] | out | core | repair code in use, REPAIR[4] the enable and REPAIR[3:0] the column that S replaces; 0 with no code or an illegal one |
| BUSY | out | core | a sequence, a program pulse or a byte program is running |
| VDDR, VPP, VDDC, VSS | supply | | read, program, core and ground |

WAKE, RD and PGM are accepted on a rising edge only while BUSY is low, and each must be seen low
after reset before a rise counts. ADDR, DIN, BYTE and VERIFY are registered at the edge that
accepts PGM or RD. WAKE, RD and VERIFY are ignored while PGM is high. Outside program mode, tie VPP to
VDDR.

## Operation

WAKE passes a two-flop synchroniser, so it may come from a clock other than CLK. RSTN clears the
sequencer at once and is released through two flip-flops; hold it low across at least one CLK
edge, and raise a request only after the third edge that follows its release. RD, PGM, BYTE,
VERIFY, ADDR and DIN are synchronous to CLK.

A wake raises the read domain with the VREF divider's fast copy for two cycles, reads row 0 at
taps 0 to 7 until REF0 reads 0 and REF1 reads 1, and keeps the first passing tap plus one (at
most 7). It then reads the repair row (row 16) and takes the bitwise majority of its three copies
of the repair code, copy k in columns 5k to 5k + 4 with code bit j in column 5k + j and bit 4 the
enable. The 16 data rows are read into TRIM with S in place of the column that an enabled code
names, every row's reference bits are checked, and the macro returns to power-down. An enabled
code that names a column above 13 is illegal: it is not used, REPAIR reads 0 and VALID stays low.
The wake takes 62 cycles from the WAKE rise to VALID when tap 0 passes and 80 when only tap 7
does, because the repair row read follows the tap 7 read at once (the kept tap is 7 whatever that
read gives). RD uses the code of the last wake or byte program for DOUT. A read
launches on a rising edge: PCG precharges the bitlines for the first half cycle, LOAD then
connects the 52 kOhm `res_high_po` loads, the replica bitline trips, the selected tap fires SAEN,
and the latches decide. Each latch output is shifted down to the core supply and received by a
kit buffer in the logic, whose 17 output flip-flops take it on the second edge after the launch
(an enable, not a gated clock). The row line falls at that capture edge. The reads of a wake
launch three cycles apart, one cycle after the capture edge of the one before. In that cycle
every row line is low and PCG holds the bitlines at 0 V, so that no cell is selected onto a
bitline that the last read left charged (up to 2.6 V behind a blown link, which would drive over
1 mA through an unblown link). HOLD, from a falling-edge register of the logic, keeps SAEN up
from the middle of a read's second cycle until half a cycle after its capture edge, through a
read-domain delay stage, so the latch outputs stay put across the capture edge although the
next read's precharge has dropped the replica's trip. An RD keeps BUSY high for four cycles.

A program operation raises WWLb on the 16 unselected rows, drives SL of the addressed column for
`PULSE_CYCLES` cycles when DIN is 1, drops SL first and releases WWLb later. The shipped pulse is
200 cycles (20 us at 10 MHz), the program time given in Table 5 of "Design of an NMOS-Diode eFuse
OTP Memory IP for CMOS Image Sensors" (Lee, Ha and Kim, Journal of the Korea Institute of
Information and Communication Engineering, 2016). The memory bench uses a build of the sequencer
with a 10-cycle pulse (`build/rtl/memory_cosim.vvp`, with its tester) and counts a full pulse for
a link only if it carried 10 to 30 mA for that whole pulse while every other link stayed below
100 uA.

A byte program (PGM with BYTE high) writes byte b = ADDR[4:0], whose bit i is trim bit 8 b + i.
It reads the repair row at the normal tap and takes the code in use. Each 1 of DIN is then read
at the verify tap and pulsed until it reads 1, up to `MAX_PULSES` pulses (4). A bit that still
reads 0 is a failed bit. If no code is enabled, its column C is repaired in an order that an RSTN
or a loss of VDDC at any point leaves as no repair or a complete one:

1. Column C is copied to S. Every data row is read at the normal tap, and S is programmed
   through the verify loop wherever C reads 1 and in the failed bit's own row.
2. Every data row is read again at the normal tap, and S must equal C (S must read 1 in the
   failed row).
3. The column fields of the three copies are written, then read back at the verify tap, where
   their majority must equal C.
4. The three enables are written and read back, and the majority must equal the whole code.

Code bits that lie in column C itself are skipped, and a code bit that does not blow is left,
because the majority tolerates one wrong copy. The byte then goes on with C mapped to S. After
the last bit, the byte's rows are read at the normal tap, and every bit must equal DIN, zeros
too. DIN is the whole byte, so it must hold the byte's bits that are already programmed.

A field written without its enables is what an interrupted repair leaves. Because bits can only be
added, such a field holds a subset of the bits of the column it was meant for, so a later failed
bit in column C finishes the repair if the field's majority is a subset of C, and the compare in
step 2 then shows whether S holds C. PGM_FAIL is cleared when a byte program starts and is set,
ending the program at once, when:

- the failed bit lies in S, or a code is already enabled (legal or not)
- the field's majority holds a bit outside the failed column
- S does not blow in a row of the copy, S differs from C in the compare, or a majority read back
  does not equal the code
- a bit of the final check does not equal DIN (a disturbed 0 that reads 1, for example)
- the byte lies beyond byte 27

Every read of a byte program starts from power-down with one cycle of EN and FAST, and every
pulse has the single pulse's order, with PROG high only around it. BUSY stays high to the end.
A byte of k ones on good links takes about k (`PULSE_CYCLES` + 33) cycles (942 cycles for four
ones at 200-cycle pulses in the logic bench). The logic bench runs
the loop against its own model of the array (weak, dead, between-threshold and disturbed links,
a dead column for each of the 14 data columns, and an RSTN at every step of a repair). It also
times every read and fails any row line that rises on bitlines that LOAD has charged, unless a
whole cycle with every row line low and PCG high or EN low has passed since.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/` | bit column, sense column, array and macro in SPICE |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, their fixtures and the measurement scripts |
| `signoff/` | the sign-off configurations (the macro, and the sense column as the drawn block), the locked limits and the pending list |
| `crossings/` | a configuration of the crossing corners, run outside CI by `make crossings` |
| `stepcheck/` | a configuration of the wake and memory benches at trtol=1 without bypass, run outside CI by `make step-check` |
| `tests/` | tests of the project's own scripts, the sequencer's benches, and test inputs in `tests/cases/` |
| `model/` | the bit-error model, its bench and the block decks that feed it |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and the script that runs and times it |
| `records/` | configurations of the full 224-bit pattern, the repair of a dead link on transistors and the fuse-resistance tail sweeps, run outside CI |
| `doc/` | the datasheet and its curves, the design review table and the design notes |

## Benches

| Bench | Figures | Circuit |
|---|---|---|
| `column_read` | iread_unblown_ua | sense column with every row driven and the other columns as loads, each latch with its down-shifter and the core buffer that receives it, reads of the unblown row 0 from an operating point in power-down and again right after row 1 at 100 kOhm, at the sequencer's timing of a wake; the figure is the peak current of the row 0 link over the whole of either read, the worse of the two, taken from its programmed part `rgap0` in series with it |
| `threshold` | rth_read_kohm, rth_verify_kohm | same fixture, bisection on the selected link from power-down, with the neighbours unblown and open; the verify threshold with VPP at the read supply and at 3.9 V, as the loop's verify reads see it |
| `access` | t_row_to_dout_ns, t_setup_ns, t_hold_ns | whole macro and sequencer, three reads at tap 7 from power-down, rows of opposite data; setup runs from a received latch output settling within 10 % of its rail to the capture edge, hold from the capture edge to its first move out of that band, the worst of every bit at every capture (`benches/capture_margins.py`) |
| `mismatch` | read_errors, margin_mv | same fixture as `column_read`, 500 Ohm and 12 kOhm links, 30 fixed-seed samples at ss |
| `wake` | t_wake_us, iboot_mean_ma, bit_errors, kept_tap, repair, t_setup_ns, t_hold_ns | whole macro and sequencer with `tests/cases/stored_pattern.txt` through a preset repair (column 6 holds the complement of the pattern, S holds its column 6, row 16 the code 1_0110); the run ends once VALID is high; setup and hold as in `access`, at every capture of the wake; `cbl_added` puts capacitance on every bitline (2 pF in the late-tap case, where taps 0 and 1 fail); the run writes `wake_waves.txt` for the datasheet |
| `memory` | bit_errors, blown_links, disturbed_links | whole macro and sequencer with a tester in the co-simulation (`benches/memory_tester.sv`) that runs `tests/cases/memory_ops.txt`, each operation once BUSY is low, in two runs (`mem_case`): 1, byte 1 across rows 0 and 1 with a bit that the preset repair sends to S, a weak link and a WAKE during the byte program, then RD of rows 0 and 1; 2, byte 5 cut by RSTN during its pulse and retried, then RD of row 2. The run stops at the end of every pulse, counts a full pulse for each link that carried 10 to 30 mA alone for the whole pulse, sets it to 30 kOhm once it has had its pulses (two for a weak link), and resumes. bit_errors counts the bits of the rows read back that differ from `tests/cases/memory_pattern.txt`, all of them if PGM_FAIL is high |
| `powerdown` | ipd_read_ua | whole macro in two runs: `pd_case` 1 after a VDDR ramp in reset, `pd_case` 2 after a wake and then with VDDC at 0 V |
| `program` | iprog_ma | program path of one column: row 0's cell with its source junction, the WWLb, SL and RWL drivers, 15 unselected cells, the named parts that extraction drops (`link_series` at each row port: link heads, poly and source contacts; `well_series` on SL: p+ tap and p-well spreading, `spice/link_series.spice`) and estimated wires; it also prints the drop over each part of the 3.9 V and the SL and VPP currents |
| `vddc_loss` | ilink_other_max_ua, ilink_loss_max_ua, sl_off_vddc_v, wwlb_off_vddc_v | the same program path with VDDC falling to 0 V over 1 us, 10 us or 1 ms during the pulse, the SL driver 50 mV late |
| `logic` | failures, reset_unknown_outputs | the sequencer's self-checking bench and reset test in Icarus |
| `model` | rth_error_pct, ber_weakest, ber_tail and the model's parameters | block runs at the corner (divider, load, cell, bitline charge, SAEN taps, VREF at SAEN, the drawn column's latch offset, the latch block's offset over ten mismatch samples, a `.noise` estimate) feed `model/fuse_read.py`; its threshold is compared with the sense column's own threshold search on the extracted column |
| `flow` | setup_slack_ns, hold_slack_ns, route_violations, the pin requirements of WAKE, RD and PGM | the sequencer through OpenROAD-flow-scripts on sky130hd, timed on the routed design at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, one at a time, with a 5 % derate |
| `sense_read` | rth_read_kohm | the sense column alone (configuration `signoff/sense_column.toml`), controls through 1 kOhm with 2 ns edges, SAEN from the delay line at tap 1, bisection on row 0's programmed part, each read from power-down |

Every bench that decides bits integrates with gear and the KLU solver. The whole-macro benches
(access, wake, powerdown, memory) run at the standard step tolerance (`xtrtol=7`) with device
bypass, since no standard cell of the capture path is simulated at transistor level any more.
`make step-check`, outside CI, runs the wake at every corner and the memory bench at tt again
at trtol=1 without bypass and compares decisions and figures (design notes, "The step-tolerance
check").

The sense column of every bench is the drawn column's extracted netlist (`layout/sense_column.tcl`,
listed with its layout in `signoff/achene_trim.toml`), so read_current, read_threshold and
access_time, and the figures of every whole-macro bench, come from the extracted column; the other
columns, the drivers and the sequencer's interface are schematics. The thirteen schematic data
columns, S and the two reference columns carry the drawn column's extracted bitline wiring of
16 rows scaled to 17 rows, 156.7 fF, 0.9 fF of it to the shared VREF and the rest to VSS.
