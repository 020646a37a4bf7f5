// achene-trim logic reset test
`timescale 1ns/1ps

module reset_tb;

    localparam int OUTPUT_COUNT = 20;
    localparam int RUN_CYCLES   = 1400;

    logic         clk = 1'b0;
    logic         rstn = 1'b1;
    logic         wake = 1'b0;
    logic         rd = 1'b0;
    logic         verify = 1'b0;
    logic         pgm = 1'b0;
    logic         byte_mode = 1'b0;
    logic [7:0]   addr = 8'h00;
    logic [7:0]   din = 8'h00;
    logic [16:0]  q = '0;

    logic         en, fast, vsel, pcg, load, hold, prog;
    logic [2:0]   tap;
    logic [16:0]  row, whi;
    logic [14:0]  slen;
    logic [13:0]  dout;
    logic         busy, valid, cal_fail, ref_err, pgm_fail;
    logic [2:0]   cal_tap;
    logic [4:0]   repair;
    logic [223:0] trim;

    bit [OUTPUT_COUNT-1:0] unknown_seen = '0;
    bit checking = 1'b0;
    int samples = 0;
    int cycles = 0;
    real release_offsets [4] = '{0.0, 0.001, 1.0, 99.999};

    achene_logic dut (.*);

    // Run the 10 MHz clock
    always #50 clk = ~clk;

    // Answer every read with a passing word
    // The latches take REF0 0, REF1 1, S 0 and a fixed data word at SAEN, and reset a few ns
    // after HOLD falls.
    always @(posedge pcg) begin
        #130;
        q = {2'b10, 1'b0, 14'h2D5A};
    end

    always @(negedge hold) begin
        #5;
        q = '0;
    end

    function automatic string output_name(input int index);
        case (index)
            0:  return "en";
            1:  return "fast";
            2:  return "vsel";
            3:  return "pcg";
            4:  return "load";
            5:  return "hold";
            6:  return "prog";
            7:  return "tap";
            8:  return "row";
            9:  return "whi";
            10: return "slen";
            11: return "dout";
            12: return "busy";
            13: return "valid";
            14: return "cal_fail";
            15: return "ref_err";
            16: return "cal_tap";
            17: return "trim";
            18: return "pgm_fail";
            19: return "repair";
            default: return "?";
        endcase
    endfunction

    // Mark an output whose bits hold an X or a Z
    // The parity of a vector is X when any bit is X or Z, which avoids $isunknown on wide
    // concatenations of port nets.
    task automatic mark(input int index, input logic parity);
        if (parity === 1'bx && !unknown_seen[index]) begin
            unknown_seen[index] = 1'b1;
            $display("FAIL at %0t ps: %s is unknown", $time, output_name(index));
        end
    endtask

    task automatic sample_outputs();
        mark(0, ^en);
        mark(1, ^fast);
        mark(2, ^vsel);
        mark(3, ^pcg);
        mark(4, ^load);
        mark(5, ^hold);
        mark(6, ^prog);
        mark(7, ^tap);
        mark(8, ^row);
        mark(9, ^whi);
        mark(10, ^slen);
        mark(11, ^dout);
        mark(12, ^busy);
        mark(13, ^valid);
        mark(14, ^cal_fail);
        mark(15, ^ref_err);
        mark(16, ^cal_tap);
        mark(17, ^trim);
        mark(18, ^pgm_fail);
        mark(19, ^repair);
        samples++;
    endtask

    // Sample twice a cycle once reset has been asserted
    always @(posedge clk) begin
        cycles++;
        #25;
        if (checking)
            sample_outputs();
        #50;
        if (checking)
            sample_outputs();
    end

    // Drive a request for a few cycles between clock edges
    task automatic pulse(input int which, input int length);
        @(negedge clk);
        #10;
        case (which)
            0: wake = 1'b1;
            1: rd = 1'b1;
            default: pgm = 1'b1;
        endcase
        repeat (length) @(posedge clk);
        @(negedge clk);
        #10;
        {wake, rd, pgm} = 3'b000;
    endtask

    initial begin
        int count;

        // Assert reset from power-up
        $display("asserting reset");
        #5;
        rstn = 1'b0;
        #0.001;
        checking = 1'b1;
        sample_outputs();
        repeat (3) @(posedge clk);
        @(negedge clk);
        rstn = 1'b1;

        // Run each sequence with legal inputs
        $display("running WAKE");
        repeat (5) @(posedge clk);
        pulse(0, 3);
        wait (busy === 1'b0);
        $display("running RD with VERIFY");
        addr = 8'h35;
        verify = 1'b1;
        pulse(1, 2);
        wait (busy === 1'b0);
        verify = 1'b0;
        $display("running PGM");
        din = 8'h01;
        pulse(2, 3);
        wait (busy === 1'b0);
        din = 8'h00;
        $display("running a byte program of zeros");
        byte_mode = 1'b1;
        addr = 8'h03;
        pulse(2, 3);
        wait (busy === 1'b0);
        $display("running a byte program cut by reset");
        din = 8'h10;
        pulse(2, 3);
        repeat (300) @(posedge clk);
        @(negedge clk);
        #10;
        rstn = 1'b0;
        #0.001;
        sample_outputs();
        repeat (2) @(posedge clk);
        @(negedge clk);
        rstn = 1'b1;
        byte_mode = 1'b0;
        din = 8'h00;
        addr = 8'h35;
        $display("running WAKE cut by reset");
        pulse(0, 3);
        repeat (10) @(posedge clk);
        @(negedge clk);
        #10;
        rstn = 1'b0;
        #0.001;
        sample_outputs();
        repeat (2) @(posedge clk);
        @(negedge clk);
        rstn = 1'b1;
        $display("running WAKE after reset");
        repeat (3) @(posedge clk);
        pulse(0, 3);
        wait (busy === 1'b0);

        // Release RSTN close to a rising edge, then wake
        // The release passes two flip-flops, so even a release at the edge itself leaves no
        // register unknown.
        foreach (release_offsets[i]) begin
            $display("releasing RSTN %0.3f ns after a rising edge", release_offsets[i]);
            @(negedge clk);
            rstn = 1'b0;
            #0.001;
            sample_outputs();
            repeat (2) @(posedge clk);
            #(release_offsets[i]);
            rstn = 1'b1;
            repeat (3) @(posedge clk);
            pulse(0, 3);
            wait (busy === 1'b0);
        end
        while (cycles < RUN_CYCLES)
            @(posedge clk);
        #80;

        // Report the outputs that were ever unknown
        count = 0;
        for (int i = 0; i < OUTPUT_COUNT; i++)
            if (unknown_seen[i])
                count++;
        if (samples < 2 * (RUN_CYCLES - 10)) begin
            $display("FAIL only %0d samples taken", samples);
            count = OUTPUT_COUNT;
        end
        $display("samples = %0d over %0d cycles", samples, cycles);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

    // Stop a hung run
    initial begin
        #1ms;
        $display("FAIL watchdog stopped the run");
        $display("reset_unknown_outputs = %0d", OUTPUT_COUNT);
        $finish;
    end

endmodule
