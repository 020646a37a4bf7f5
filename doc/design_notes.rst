Design notes
============

Each note records a failure met while building achene-trim, its cause and the fix. Figures name
the run that made them.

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
