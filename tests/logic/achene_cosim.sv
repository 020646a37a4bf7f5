// achene-trim logic for d_cosim
`timescale 1ns/1ps

module achene_cosim #(
    parameter int PULSE_CYCLES = 200
) (
    input  logic        clk,
    input  logic        rstn,
    input  logic        wake,
    input  logic        rd,
    input  logic        verify,
    input  logic        pgm,
    input  logic [7:0]  addr,
    input  logic        din,
    input  logic [15:0] q,

    output logic        en,
    output logic        fast,
    output logic        vsel,
    output logic        pcg,
    output logic        load,
    output logic        hold,
    output logic        prog,
    output logic [2:0]  tap,
    output logic [15:0] row,
    output logic [15:0] whi,
    output logic [13:0] slen,

    output logic [13:0] dout,
    output logic        busy,
    output logic        valid,
    output logic        cal_fail,
    output logic        ref_err,
    output logic [2:0]  cal_tap,
    output logic [13:0] trim_row0,
    output logic [13:0] trim_row1,
    output logic [13:0] trim_row2,
    output logic [13:0] trim_row3,
    output logic [13:0] trim_row4,
    output logic [13:0] trim_row5,
    output logic [13:0] trim_row6,
    output logic [13:0] trim_row7,
    output logic [13:0] trim_row8,
    output logic [13:0] trim_row9,
    output logic [13:0] trim_row10,
    output logic [13:0] trim_row11,
    output logic [13:0] trim_row12,
    output logic [13:0] trim_row13,
    output logic [13:0] trim_row14,
    output logic [13:0] trim_row15,
    output logic        capture
);

    logic [223:0] trim;

    achene_logic #(
        .PULSE_CYCLES(PULSE_CYCLES)
    ) sequencer (
        .*
    );

    // Bring out the capture enable
    // The benches time each capture edge at the analog boundary from this copy of the internal
    // enable; the macro itself has no such pin.
    assign capture = sequencer.cap;

    // Report progress
    // A whole-macro run takes minutes, so each read result is printed as the co-simulation
    // reaches it. The read kinds are those of the sequencer: 1 calibration, 2 boot-load.
    initial
        $display("logic: co-simulation started");

    always @(posedge rstn)
        $display("logic: %0.1f ns: reset released", $realtime);

    always @(posedge clk) begin
        if (sequencer.accept_wake)
            $display("logic: %0.1f ns: wake accepted", $realtime);
        if (sequencer.accept_rd)
            $display("logic: %0.1f ns: read of row %0d accepted", $realtime, addr[7:4]);
        if (sequencer.accept_pgm)
            $display("logic: %0.1f ns: program of row %0d column %0d accepted, DIN %b", $realtime,
                     addr[7:4], addr[3:0], din);
        if (sequencer.pending && sequencer.pending_kind == 2'd1)
            $display("logic: %0.1f ns: calibration read at tap %0d, REF0 %b REF1 %b",
                     $realtime, sequencer.pending_index[2:0], sequencer.captured[14],
                     sequencer.captured[15]);
        if (sequencer.pending && sequencer.pending_kind == 2'd2)
            $display("logic: %0.1f ns: boot row %0d, data %h, REF0 %b REF1 %b", $realtime,
                     sequencer.pending_index, sequencer.captured[13:0], sequencer.captured[14],
                     sequencer.captured[15]);
    end

    always @(posedge valid)
        $display("logic: %0.1f ns: VALID, tap %0d", $realtime, cal_tap);

    // Split the trim register by row
    // The Icarus shim of d_cosim moves each port through one 32-bit VPI word, so no port may be
    // wider than 32 bits.
    assign trim_row0 = trim[13:0];
    assign trim_row1 = trim[27:14];
    assign trim_row2 = trim[41:28];
    assign trim_row3 = trim[55:42];
    assign trim_row4 = trim[69:56];
    assign trim_row5 = trim[83:70];
    assign trim_row6 = trim[97:84];
    assign trim_row7 = trim[111:98];
    assign trim_row8 = trim[125:112];
    assign trim_row9 = trim[139:126];
    assign trim_row10 = trim[153:140];
    assign trim_row11 = trim[167:154];
    assign trim_row12 = trim[181:168];
    assign trim_row13 = trim[195:182];
    assign trim_row14 = trim[209:196];
    assign trim_row15 = trim[223:210];

endmodule
