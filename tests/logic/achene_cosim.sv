// achene-trim logic for d_cosim
`timescale 1ns/1ps

module achene_cosim #(
    parameter int PULSE_CYCLES = 200,
    parameter int MAX_PULSES   = 4
) (
    input  logic        clk,
    input  logic        rstn,
    input  logic        wake,
    input  logic        rd,
    input  logic        verify,
    input  logic        pgm,
    input  logic        byte_mode,
    input  logic [7:0]  addr,
    input  logic [7:0]  din,
    input  logic [16:0] q,

    output logic        en,
    output logic        fast,
    output logic        vsel,
    output logic        pcg,
    output logic        load,
    output logic        hold,
    output logic        prog,
    output logic [2:0]  tap,
    output logic [16:0] row,
    output logic [16:0] whi,
    output logic [14:0] slen,

    output logic [13:0] dout,
    output logic        busy,
    output logic        valid,
    output logic        cal_fail,
    output logic        ref_err,
    output logic        pgm_fail,
    output logic [2:0]  cal_tap,
    output logic [4:0]  repair,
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
        .PULSE_CYCLES(PULSE_CYCLES),
        .MAX_PULSES(MAX_PULSES)
    ) sequencer (
        .*
    );

    // Bring out the capture enable
    // The benches time each capture edge at the analog boundary from this copy of the internal
    // enable; the macro itself has no such pin.
    assign capture = sequencer.cap;

    // Report progress
    // A whole-macro run takes minutes, so each read result and each step of a byte program is
    // printed as the co-simulation reaches it.
    initial
        $display("logic: co-simulation started");

    always @(posedge rstn)
        $display("logic: %0.1f ns: reset released", $realtime);

    always @(posedge clk) begin
        if (sequencer.accept_wake)
            $display("logic: %0.1f ns: wake accepted", $realtime);
        if (sequencer.accept_rd)
            $display("logic: %0.1f ns: read of row %0d accepted", $realtime, addr[7:4]);
        if (sequencer.accept_pgm && byte_mode)
            $display("logic: %0.1f ns: byte program of byte %0d accepted, DIN %b", $realtime,
                     addr[4:0], din);
        else if (sequencer.accept_pgm)
            $display("logic: %0.1f ns: program of row %0d column %0d accepted, DIN %b", $realtime,
                     addr[7:4], addr[3:0], din[0]);
        if (sequencer.pending && sequencer.pending_kind == sequencer.KIND_CAL)
            $display("logic: %0.1f ns: calibration read at tap %0d, REF0 %b REF1 %b",
                     $realtime, sequencer.pending_index[2:0], sequencer.captured[15],
                     sequencer.captured[16]);
        if (sequencer.pending && sequencer.pending_kind == sequencer.KIND_REPAIR)
            $display("logic: %0.1f ns: repair row, data %h S %b, majority code %b, REF0 %b REF1 %b",
                     $realtime, sequencer.captured[13:0], sequencer.captured[14],
                     sequencer.read_code, sequencer.captured[15], sequencer.captured[16]);
        if (sequencer.pending && sequencer.pending_kind == sequencer.KIND_BOOT)
            $display("logic: %0.1f ns: boot row %0d, data %h S %b, REF0 %b REF1 %b", $realtime,
                     sequencer.pending_index, sequencer.captured[13:0], sequencer.captured[14],
                     sequencer.captured[15], sequencer.captured[16]);
        if (sequencer.state == sequencer.ARM)
            $display("logic: %0.1f ns: pulse %0d on row %0d column %0d", $realtime,
                     sequencer.pulses, sequencer.op_row, sequencer.op_col);
        if (sequencer.state == sequencer.STEP)
            report_step();
    end

    always @(posedge valid)
        $display("logic: %0.1f ns: VALID, tap %0d, repair %b", $realtime, cal_tap, repair);

    always @(posedge pgm_fail)
        $display("logic: %0.1f ns: PGM_FAIL", $realtime);

    always @(negedge sequencer.byte_run)
        if (rstn)
            $display("logic: %0.1f ns: byte program done, PGM_FAIL %b, REPAIR %b", $realtime,
                     pgm_fail, repair);

    // Report one step of a byte program
    task automatic report_step();
        case (sequencer.phase)
            sequencer.PH_CODE:
                $display("logic: %0.1f ns: repair row read, code %b", $realtime,
                         sequencer.read_code);
            sequencer.PH_VERIFY:
                $display("logic: %0.1f ns: verify read of row %0d column %0d: %b after %0d pulses",
                         $realtime, sequencer.op_row, sequencer.op_col,
                         sequencer.captured[sequencer.op_col], sequencer.pulses);
            sequencer.PH_LOOP_END: begin
                if (sequencer.loop_kind == sequencer.LOOP_DATA && !sequencer.loop_ok)
                    $display("logic: %0.1f ns: bit %0d failed at row %0d column %0d", $realtime,
                             sequencer.bit_index, sequencer.op_row, sequencer.op_col);
                if (sequencer.loop_kind == sequencer.LOOP_SPARE)
                    $display("logic: %0.1f ns: S of row %0d %0s", $realtime, sequencer.op_row,
                             sequencer.loop_ok ? "programmed" : "failed");
                if (sequencer.loop_kind == sequencer.LOOP_CODE)
                    $display("logic: %0.1f ns: code bit in column %0d %0s", $realtime,
                             sequencer.op_col, sequencer.loop_ok ? "programmed" : "left at 0");
            end
            sequencer.PH_COPY_ROW:
                if (sequencer.scan_row == 5'd0)
                    $display("logic: %0.1f ns: repair of column %0d: copy to S", $realtime,
                             sequencer.fail_col);
            sequencer.PH_COPY:
                $display("logic: %0.1f ns: copy row %0d: column %0d reads %b", $realtime,
                         sequencer.scan_row, sequencer.fail_col,
                         sequencer.captured[sequencer.fail_col]);
            sequencer.PH_COMPARE_ROW:
                if (sequencer.scan_row == 5'd0)
                    $display("logic: %0.1f ns: repair of column %0d: compare with S", $realtime,
                             sequencer.fail_col);
            sequencer.PH_COMPARE:
                $display("logic: %0.1f ns: compare row %0d: S %b, column %0d %b", $realtime,
                         sequencer.scan_row, sequencer.captured[14], sequencer.fail_col,
                         sequencer.captured[sequencer.fail_col]);
            sequencer.PH_FIELD_BIT:
                if (sequencer.code_step == 4'd0)
                    $display("logic: %0.1f ns: repair of column %0d: column fields", $realtime,
                             sequencer.fail_col);
            sequencer.PH_FIELD_CHECK:
                $display("logic: %0.1f ns: fields read back, majority %b", $realtime,
                         sequencer.read_code);
            sequencer.PH_ENABLE_BIT:
                if (sequencer.code_step == 4'd12)
                    $display("logic: %0.1f ns: repair of column %0d: enables", $realtime,
                             sequencer.fail_col);
            sequencer.PH_ENABLE_CHECK:
                $display("logic: %0.1f ns: enables read back, majority %b", $realtime,
                         sequencer.read_code);
            sequencer.PH_FINAL:
                $display("logic: %0.1f ns: final read of row %0d, DOUT %h", $realtime,
                         sequencer.op_row, dout);
            default: ;
        endcase
    endtask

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
