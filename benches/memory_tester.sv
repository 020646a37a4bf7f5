// Memory bench tester
`timescale 1ns/1ps

module memory_cosim #(
    parameter int PULSE_CYCLES = 10
) (
    input  logic        clk,
    input  logic        program_case,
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

    output logic        busy,
    output logic        valid,
    output logic        cal_fail,
    output logic        ref_err,
    output logic        pgm_fail,
    output logic [4:0]  repair,
    output logic        capture,
    output logic        done,
    output logic [3:0]  reads,
    output logic [13:0] read_word0,
    output logic [13:0] read_word1,
    output logic [13:0] read_word2,
    output logic [13:0] read_word3,
    output logic [3:0]  read_row0,
    output logic [3:0]  read_row1,
    output logic [3:0]  read_row2,
    output logic [3:0]  read_row3,
    output logic [13:0] trim_row0, trim_row1, trim_row2, trim_row3, trim_row4, trim_row5,
    output logic [13:0] trim_row6, trim_row7, trim_row8, trim_row9, trim_row10, trim_row11,
    output logic [13:0] trim_row12, trim_row13, trim_row14, trim_row15
);

    localparam int EVENT_NONE  = 0;
    localparam int EVENT_RESET = 1;
    localparam int EVENT_WAKE  = 2;

    logic       rstn, wake, rd, verify, pgm, byte_mode;
    logic [7:0] addr, din;
    logic [13:0] dout;
    logic [2:0] cal_tap;

    achene_cosim #(
        .PULSE_CYCLES(PULSE_CYCLES)
    ) logic_block (
        .*
    );

    // Step the pins just after a clock edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Wait for the macro to go idle
    task automatic idle();
        @(posedge clk);
        while (busy)
            @(posedge clk);
        cycles(2);
    endtask

    // Interrupt a program operation while PGM is high
    // A reset comes five cycles into the pulse. A single pulse has PROG high already here; a byte
    // program raises it only after its first reads, so the reset waits for it.
    task automatic interrupt(input int event_kind);
        case (event_kind)
            EVENT_RESET: begin
                if (!prog)
                    @(posedge prog);
                cycles(5);
                $display("tester: %0.1f ns: RSTN asserted during the pulse", $realtime);
                rstn = 1'b0;
                cycles(2);
                rstn = 1'b1;
                cycles(4);
            end
            EVENT_WAKE: begin
                cycles(3);
                $display("tester: %0.1f ns: WAKE raised during PGM", $realtime);
                wake = 1'b1;
                cycles(2);
                wake = 1'b0;
                cycles(8);
            end
            default: cycles(1);
        endcase
    endtask

    // Program a byte through the loop
    // The address and data change two cycles after PGM, while the macro is busy, so the
    // registered command must stand.
    task automatic byte_program(input logic [4:0] index, input logic [7:0] data, input int event_kind);
        $display("tester: %0.1f ns: byte %0d, DIN %b", $realtime, index, data);
        addr      = {3'b000, index};
        din       = data;
        byte_mode = 1'b1;
        pgm       = 1'b1;
        cycles(2);
        addr = ~addr;
        din  = ~data;
        interrupt(event_kind);
        pgm       = 1'b0;
        byte_mode = 1'b0;
        idle();
        $display("tester: %0.1f ns: byte %0d ended, PGM_FAIL %b, REPAIR %b", $realtime, index,
                 pgm_fail, repair);
    endtask

    // Give one program pulse, kept for test
    task automatic single_program(input logic [3:0] index, input logic [3:0] column, input logic data,
                                  input int event_kind);
        $display("tester: %0.1f ns: pulse on row %0d column %0d, DIN %b", $realtime, index, column, data);
        addr      = {index, column};
        din       = {7'd0, data};
        byte_mode = 1'b0;
        pgm       = 1'b1;
        cycles(2);
        addr = ~addr;
        din  = ~din;
        interrupt(event_kind);
        pgm = 1'b0;
        idle();
    endtask

    // Wake the macro, which boot-loads TRIM through the repair in use
    task automatic wake_up();
        $display("tester: %0.1f ns: WAKE", $realtime);
        wake = 1'b1;
        cycles(5);
        wake = 1'b0;
        idle();
        $display("tester: %0.1f ns: wake ended, VALID %b, REPAIR %b", $realtime, valid, repair);
    endtask

    // Read a row into the next read word
    task automatic read_back(input logic [3:0] index);
        addr = {index, 4'd0};
        rd   = 1'b1;
        cycles(1);
        rd = 1'b0;
        idle();
        case (reads)
            4'd0: begin read_word0 = dout; read_row0 = index; end
            4'd1: begin read_word1 = dout; read_row1 = index; end
            4'd2: begin read_word2 = dout; read_row2 = index; end
            default: begin read_word3 = dout; read_row3 = index; end
        endcase
        $display("tester: %0.1f ns: row %0d reads %b", $realtime, index, dout);
        reads = reads + 4'd1;
    endtask

    // Run the program of operations
    initial begin
        rstn       = 1'b0;
        wake       = 1'b0;
        rd         = 1'b0;
        verify     = 1'b0;
        pgm        = 1'b0;
        byte_mode  = 1'b0;
        addr       = '0;
        din        = '0;
        done       = 1'b0;
        reads      = '0;
        read_word0 = '0;
        read_word1 = '0;
        read_word2 = '0;
        read_word3 = '0;
        read_row0  = '0;
        read_row1  = '0;
        read_row2  = '0;
        read_row3  = '0;

        // Release RSTN across a clock edge once the supplies are up
        #250;
        rstn = 1'b1;
        cycles(3);

`include "memory_program.svh"

        $display("tester: %0.1f ns: program done", $realtime);
        done = 1'b1;
    end

endmodule
