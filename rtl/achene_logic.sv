// achene-trim sequencer
`timescale 1ns/1ps

module achene_logic #(
    parameter int PULSE_CYCLES = 200,
    parameter int MAX_PULSES   = 4
) (
    input  logic         clk,
    input  logic         rstn,
    input  logic         wake,
    input  logic         rd,
    input  logic         verify,
    input  logic         pgm,
    input  logic         byte_mode,
    input  logic [7:0]   addr,
    input  logic [7:0]   din,
    input  logic [16:0]  q,

    output logic         en,
    output logic         fast,
    output logic         vsel,
    output logic         pcg,
    output logic         load,
    output logic         hold,
    output logic         prog,
    output logic [2:0]   tap,
    output logic [16:0]  row,
    output logic [16:0]  whi,
    output logic [14:0]  slen,

    output logic [13:0]  dout,
    output logic         busy,
    output logic         valid,
    output logic         cal_fail,
    output logic         ref_err,
    output logic         pgm_fail,
    output logic [2:0]   cal_tap,
    output logic [4:0]   repair,
    output logic [223:0] trim
);

    localparam int LEAD_CYCLES = 2;
    localparam int HOLD_CYCLES = 5;

    // Each WWLb driver releases up to 0.6 us after whi falls, so BUSY covers that delay.
    localparam int RELEASE_CYCLES = 8;
    localparam int COUNT_BITS  = PULSE_CYCLES > 8 ? $clog2(PULSE_CYCLES + 1) : 4;
    localparam int PULSE_BITS  = $clog2(MAX_PULSES + 1);

    localparam logic [COUNT_BITS-1:0] LEAD_LOAD  = COUNT_BITS'(LEAD_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] PULSE_LOAD = COUNT_BITS'(PULSE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] HOLD_LOAD  = COUNT_BITS'(HOLD_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RELEASE_LOAD = COUNT_BITS'(RELEASE_CYCLES - 1);
    localparam logic [PULSE_BITS-1:0] PULSE_LIMIT = PULSE_BITS'(MAX_PULSES);

    localparam logic [4:0] REPAIR_ROW = 5'd16;
    localparam logic [3:0] SPARE      = 4'd14;
    localparam logic [3:0] NO_COLUMN  = 4'd15;

    typedef enum logic [3:0] {
        IDLE,
        START,
        CALIBRATE,
        BOOT,
        DRAIN,
        FINISH,
        READ,
        LINES,
        PULSE,
        HOLD,
        RELEASE,
        STEP,
        POWER,
        ARM
    } state_t;

    typedef enum logic [1:0] {
        KIND_USER,
        KIND_CAL,
        KIND_BOOT,
        KIND_REPAIR
    } kind_t;

    // Steps of a byte program, taken in the STEP state between reads and pulses
    typedef enum logic [3:0] {
        PH_OPEN,
        PH_CODE,
        PH_BIT,
        PH_VERIFY,
        PH_PULSED,
        PH_LOOP_END,
        PH_COPY_ROW,
        PH_COPY,
        PH_COMPARE_ROW,
        PH_COMPARE,
        PH_FIELD_BIT,
        PH_FIELD_CHECK,
        PH_ENABLE_BIT,
        PH_ENABLE_CHECK,
        PH_FINAL
    } phase_t;

    typedef enum logic [1:0] {
        LOOP_DATA,
        LOOP_SPARE,
        LOOP_CODE
    } loop_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic wake_sequence;

    logic reset_meta, reset_n;
    logic wake_meta, wake_sync;
    logic wake_last, rd_last, pgm_last;
    logic accept_wake, accept_rd, accept_pgm;

    logic first, second, pending, half;
    logic sensing, gap, precharge;
    logic cap;
    logic [16:0] captured;
    kind_t first_kind, second_kind, pending_kind;
    logic [3:0] first_index, second_index, pending_index;

    logic launch;
    kind_t launch_kind;
    logic [3:0] launch_index;
    logic [4:0] launch_row;
    logic [2:0] launch_tap;

    logic [3:0] cal_next;
    logic [2:0] next_tap;
    logic cal_launched;
    logic [3:0] boot_next;
    logic calibrated;
    logic ref_ok;

    logic [4:0] code;
    logic code_use, code_legal;
    logic [3:0] dout_code;
    logic [4:0] read_code;

    logic [4:0] op_row;
    logic [3:0] op_col;
    logic op_verify;
    logic op_fire;

    logic byte_run;
    logic byte_ok;
    logic [7:0] din_held;
    logic [3:0] byte_row, byte_col;
    phase_t phase;
    loop_t loop_kind;
    logic loop_ok;
    logic [PULSE_BITS-1:0] pulses;
    logic [3:0] bit_index;
    logic [4:0] scan_row;
    logic [3:0] code_step;
    logic [3:0] fail_row, fail_col;
    logic final_second;

    logic [4:0] bit_offset;
    logic bit_wraps;
    logic [3:0] bit_row, bit_col, bit_column;
    logic [3:0] step_column;
    logic step_value;
    logic final_match;

    // Vote on the three copies of the repair code
    // Copy k sits in columns 5k to 5k + 4, so copy 2's enable is S (column 14).
    function automatic logic [4:0] majority(input logic [16:0] word);
        logic [4:0] vote;
        for (int j = 0; j < 5; j++)
            vote[j] = (word[j] & word[5 + j]) | (word[j] & word[10 + j])
                      | (word[5 + j] & word[10 + j]);
        majority = vote;
    endfunction

    // Locate the first bit of a byte
    function automatic logic [7:0] byte_start(input logic [4:0] index);
        logic [7:0] position;
        position = {index, 3'b000};
        byte_start = {4'(position / 8'd14), 4'(position % 8'd14)};
    endfunction

    // Compare the byte's bits in one of its rows with DIN
    function automatic logic byte_matches(input logic [13:0] data, input logic [7:0] expected,
                                          input logic [3:0] column, input logic second_row);
        logic [4:0] offset;
        logic match;
        match = 1'b1;
        for (int i = 0; i < 8; i++) begin
            offset = {1'b0, column} + 5'(i);
            if (!second_row && offset < 5'd14 && data[offset[3:0]] != expected[i])
                match = 1'b0;
            if (second_row && offset >= 5'd14 && data[4'(offset - 5'd14)] != expected[i])
                match = 1'b0;
        end
        byte_matches = match;
    endfunction

    // Synchronise the reset release
    // RSTN clears the sequencer at once and is released through two flip-flops, so a release
    // near a clock edge never leaves a state register metastable.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Synchronise WAKE and detect request edges
    // WAKE comes from the sleep controller, which may run on another clock, so it passes two
    // flip-flops first. RD and PGM are synchronous to CLK and are taken directly. Every stage
    // resets high, so that a request held high through reset starts nothing.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_meta <= 1'b1;
            wake_sync <= 1'b1;
            wake_last <= 1'b1;
            rd_last   <= 1'b1;
            pgm_last  <= 1'b1;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
            wake_last <= wake_sync;
            rd_last   <= rd;
            pgm_last  <= pgm;
        end
    end

    assign accept_pgm  = pgm && !pgm_last && !busy;
    assign accept_wake = wake_sync && !wake_last && !busy && !pgm;
    assign accept_rd   = rd && !rd_last && !busy && !pgm && !accept_wake;

    assign next_tap     = cal_next[2:0];
    assign cal_launched = cal_next[3];

    // Decode the repair code in use
    // An enabled code that names a column above 13 is illegal and is not used, and REPAIR
    // then reads 0 as it does with no repair.
    assign code_use   = code[4] && code[3:0] <= 4'd13;
    assign code_legal = !code[4] || code[3:0] <= 4'd13;
    assign repair     = code_use ? code : 5'd0;
    assign read_code  = majority(captured);

    // Launch reads three cycles apart
    // Read k + 1 launches one cycle after read k's capture edge. In that cycle every row is off
    // and the bitlines precharge, because a cell selected while its bitline still holds read k's
    // level (up to 2.6 V behind a blown link) empties it through its link at over 1 mA.
    assign sensing = first || second;
    assign gap     = second && (state == CALIBRATE || state == BOOT);

    // Choose the next read launch
    // Once the tap 7 read has launched, the kept tap is 7 whatever it reads, so the repair row
    // read follows it at once.
    always_comb begin
        launch       = 1'b0;
        launch_kind  = KIND_USER;
        launch_index = '0;
        launch_row   = '0;
        launch_tap   = cal_tap;

        case (state)
            START: begin
                if (count == '0) begin
                    launch = 1'b1;
                    if (wake_sequence) begin
                        launch_kind = KIND_CAL;
                        launch_tap  = '0;
                    end else begin
                        launch_row = op_row;
                    end
                end
            end

            CALIBRATE: begin
                if (!sensing && (calibrated || cal_launched)) begin
                    launch      = 1'b1;
                    launch_kind = KIND_REPAIR;
                    launch_row  = REPAIR_ROW;
                    launch_tap  = calibrated ? cal_tap : 3'd7;
                end else if (!sensing) begin
                    launch       = 1'b1;
                    launch_kind  = KIND_CAL;
                    launch_index = cal_next;
                    launch_tap   = next_tap;
                end
            end

            BOOT: begin
                if (!sensing) begin
                    launch       = 1'b1;
                    launch_kind  = KIND_BOOT;
                    launch_index = boot_next;
                    launch_row   = {1'b0, boot_next};
                end
            end

            default: ;
        endcase
    end

    // Track reads in flight
    // A read launched at edge k is first, second and pending in the three cycles that follow.
    // Its output flip-flops capture at edge k + 2, where the next read of a sequence launches.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first         <= 1'b0;
            second        <= 1'b0;
            pending       <= 1'b0;
            first_kind    <= KIND_USER;
            second_kind   <= KIND_USER;
            pending_kind  <= KIND_USER;
            first_index   <= '0;
            second_index  <= '0;
            pending_index <= '0;
            row           <= '0;
            precharge     <= 1'b0;
        end else begin
            first         <= launch;
            second        <= first;
            pending       <= second;
            first_kind    <= launch_kind;
            second_kind   <= first_kind;
            pending_kind  <= second_kind;
            first_index   <= launch_index;
            second_index  <= first_index;
            pending_index <= second_index;

            precharge     <= launch || gap;

            if (launch)
                row <= 17'(1) << launch_row;
            else if (!first)
                row <= '0;
        end
    end

    // Mark the second half of the launch cycle, and hold SAEN
    // HOLD rises in the middle of a read's second cycle, after its SAEN has fired, and keeps SAEN
    // up past the capture edge, where the precharge of a sequence's next read drops the replica's
    // trip. It falls half a cycle after the capture edge, so in a sequence the latches reset
    // within that precharge.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            half <= 1'b0;
            hold <= 1'b0;
        end else begin
            half <= first;
            hold <= second;
        end
    end

    // Drive the read strobes
    // pcg and load combine flip-flops of both clock edges, which change at different times, so
    // neither output can glitch.
    assign pcg  = precharge && !half;
    assign load = half || second;
    assign cap  = second;

    // Capture the latch outputs
    // The latches hold from SAEN until HOLD falls, half a cycle after this capture edge, so q
    // needs no synchroniser here. The column that S replaces is taken at the same edge, so
    // DOUT changes only at a capture.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            captured  <= '0;
            dout_code <= NO_COLUMN;
        end else if (cap) begin
            captured  <= q;
            dout_code <= code_use ? code[3:0] : NO_COLUMN;
        end
    end

    // Put S in place of the repaired column
    function automatic logic [13:0] substitute(input logic [16:0] word, input logic [3:0] column);
        logic [13:0] data;
        for (int c = 0; c < 14; c++)
            data[c] = column == 4'(c) ? word[14] : word[c];
        substitute = data;
    endfunction

    assign dout = substitute(captured, dout_code);

    // Take the result of each wake read
    assign ref_ok = !captured[15] && captured[16];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            calibrated <= 1'b0;
            cal_fail   <= 1'b0;
            cal_tap    <= 3'd7;
            ref_err    <= 1'b0;
            valid      <= 1'b0;
            trim       <= '0;
        end else if (accept_wake) begin
            calibrated <= 1'b0;
            cal_fail   <= 1'b0;
            ref_err    <= 1'b0;
            valid      <= 1'b0;
        end else if (pending) begin
            case (pending_kind)
                KIND_CAL: begin
                    if (!calibrated && ref_ok) begin
                        calibrated <= 1'b1;
                        cal_tap    <= pending_index[2:0] == 3'd7 ? 3'd7 : pending_index[2:0] + 3'd1;
                    end else if (!calibrated && pending_index[2:0] == 3'd7) begin
                        calibrated <= 1'b1;
                        cal_fail   <= 1'b1;
                        cal_tap    <= 3'd7;
                    end
                end

                KIND_REPAIR: begin
                    if (!ref_ok)
                        ref_err <= 1'b1;
                end

                KIND_BOOT: begin
                    for (int r = 0; r < 16; r++)
                        if (pending_index == 4'(r))
                            trim[14*r +: 14] <= dout;
                    if (!ref_ok)
                        ref_err <= 1'b1;
                    if (pending_index == 4'd15)
                        valid <= !cal_fail && !ref_err && ref_ok && code_legal;
                end

                default: ;
            endcase
        end
    end

    // Place the byte program's current bit
    // Eight consecutive trim bits never share a column, so mapping each bit through the code in
    // use stays right when a repair takes effect in the middle of a byte.
    assign bit_offset = {1'b0, byte_col} + {2'b00, bit_index[2:0]};
    assign bit_wraps  = bit_offset >= 5'd14;
    assign bit_row    = byte_row + {3'b000, bit_wraps};
    assign bit_col    = bit_wraps ? 4'(bit_offset - 5'd14) : bit_offset[3:0];
    assign bit_column = code_use && bit_col == code[3:0] ? SPARE : bit_col;

    // Place the repair code's current bit
    // Steps 0 to 11 are the column fields of copies 0, 1 and 2, steps 12 to 14 the enables.
    assign step_column = code_step < 4'd12 ? code_step + {2'b00, code_step[3:2]}
                                           : 4'd4 + 4'd5 * (code_step - 4'd12);
    assign step_value  = code_step < 4'd12 ? fail_col[code_step[1:0]] : 1'b1;

    assign final_match = byte_matches(dout, din_held, byte_col, final_second);

    // Step the sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            count         <= '0;
            wake_sequence <= 1'b0;
            cal_next      <= '0;
            boot_next     <= '0;
            busy          <= 1'b0;
            en            <= 1'b0;
            fast          <= 1'b0;
            vsel          <= 1'b0;
            tap           <= '0;
            prog          <= 1'b0;
            whi           <= '0;
            slen          <= '0;
            code          <= '0;
            pgm_fail      <= 1'b0;
            op_row        <= '0;
            op_col        <= '0;
            op_verify     <= 1'b0;
            op_fire       <= 1'b0;
            byte_run      <= 1'b0;
            byte_ok       <= 1'b0;
            din_held      <= '0;
            byte_row      <= '0;
            byte_col      <= '0;
            phase         <= PH_OPEN;
            loop_kind     <= LOOP_DATA;
            loop_ok       <= 1'b0;
            pulses        <= '0;
            bit_index     <= '0;
            scan_row      <= '0;
            code_step     <= '0;
            fail_row      <= '0;
            fail_col      <= '0;
            final_second  <= 1'b0;
        end else begin
            // Take the repair code read by a wake
            if (pending && pending_kind == KIND_REPAIR)
                code <= read_code;

            case (state)
                IDLE: begin
                    if (accept_pgm && byte_mode) begin
                        state         <= STEP;
                        phase         <= PH_OPEN;
                        busy          <= 1'b1;
                        byte_run      <= 1'b1;
                        wake_sequence <= 1'b0;
                        pgm_fail      <= 1'b0;
                        din_held      <= din;
                        byte_ok       <= addr[4:0] < 5'd28;
                        {byte_row, byte_col} <= byte_start(addr[4:0]);
                    end else if (accept_pgm) begin
                        state   <= LINES;
                        busy    <= 1'b1;
                        prog    <= 1'b1;
                        whi     <= ~(17'(1) << addr[7:4]);
                        op_row  <= {1'b0, addr[7:4]};
                        op_col  <= addr[3:0];
                        op_fire <= din[0] && addr[3:0] != NO_COLUMN;
                        count   <= LEAD_LOAD;
                    end else if (accept_wake || accept_rd) begin
                        state         <= START;
                        busy          <= 1'b1;
                        en            <= 1'b1;
                        fast          <= 1'b1;
                        wake_sequence <= accept_wake;
                        vsel          <= accept_rd && verify;
                        tap           <= accept_wake ? 3'd0 : cal_tap;
                        op_row        <= {1'b0, addr[7:4]};
                        count         <= accept_wake ? COUNT_BITS'(1) : '0;
                    end
                end

                START: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        fast      <= 1'b0;
                        tap       <= launch_tap;
                        cal_next  <= 4'd1;
                        boot_next <= '0;
                        if (wake_sequence)
                            state <= CALIBRATE;
                        else
                            state <= READ;
                    end
                end

                CALIBRATE: begin
                    if (launch) begin
                        tap <= launch_tap;
                        if (launch_kind == KIND_REPAIR)
                            state <= BOOT;
                        else
                            cal_next <= cal_next + 1'b1;
                    end
                end

                BOOT: begin
                    if (launch) begin
                        boot_next <= boot_next + 1'b1;
                        if (boot_next == 4'd15)
                            state <= DRAIN;
                    end
                end

                DRAIN: begin
                    if (pending && !first && !second) begin
                        en    <= 1'b0;
                        tap   <= '0;
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    busy  <= 1'b0;
                    state <= IDLE;
                end

                READ: begin
                    if (pending && !first && !second) begin
                        en   <= 1'b0;
                        vsel <= 1'b0;
                        tap  <= '0;
                        if (byte_run) begin
                            state <= STEP;
                        end else begin
                            busy  <= 1'b0;
                            state <= IDLE;
                        end
                    end
                end

                // Raise EN and FAST for one cycle before a byte program's read
                POWER: begin
                    en    <= 1'b1;
                    fast  <= 1'b1;
                    vsel  <= op_verify;
                    tap   <= cal_tap;
                    count <= '0;
                    state <= START;
                end

                // Raise the unselected WWLb lines for a byte program's pulse
                ARM: begin
                    prog    <= 1'b1;
                    whi     <= ~(17'(1) << op_row);
                    op_fire <= 1'b1;
                    count   <= LEAD_LOAD;
                    state   <= LINES;
                end

                LINES: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        if (op_fire)
                            slen <= 15'(1) << op_col;
                        count <= PULSE_LOAD;
                        state <= PULSE;
                    end
                end

                PULSE: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        slen  <= '0;
                        count <= HOLD_LOAD;
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        whi   <= '0;
                        count <= RELEASE_LOAD;
                        state <= RELEASE;
                    end
                end

                RELEASE: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        prog <= 1'b0;
                        if (byte_run) begin
                            state <= STEP;
                        end else begin
                            busy  <= 1'b0;
                            state <= IDLE;
                        end
                    end
                end

                // Take one step of the byte program
                // Each step either issues a read (POWER) or a pulse (ARM), or moves to the
                // next step. A read's result is still in the capture flip-flops here.
                STEP: begin
                    case (phase)
                        // Read the repair row at the normal tap
                        PH_OPEN: begin
                            if (!byte_ok) begin
                                pgm_fail <= 1'b1;
                                byte_run <= 1'b0;
                                busy     <= 1'b0;
                                state    <= IDLE;
                            end else begin
                                op_row    <= REPAIR_ROW;
                                op_verify <= 1'b0;
                                phase     <= PH_CODE;
                                state     <= POWER;
                            end
                        end

                        PH_CODE: begin
                            code      <= read_code;
                            bit_index <= '0;
                            phase     <= PH_BIT;
                        end

                        // Program each 1 of DIN through the verify loop
                        PH_BIT: begin
                            if (bit_index == 4'd8) begin
                                op_row       <= {1'b0, byte_row};
                                op_verify    <= 1'b0;
                                final_second <= 1'b0;
                                phase        <= PH_FINAL;
                                state        <= POWER;
                            end else if (!din_held[bit_index[2:0]]) begin
                                bit_index <= bit_index + 1'b1;
                            end else begin
                                op_row    <= {1'b0, bit_row};
                                op_col    <= bit_column;
                                op_verify <= 1'b1;
                                pulses    <= '0;
                                loop_kind <= LOOP_DATA;
                                phase     <= PH_VERIFY;
                                state     <= POWER;
                            end
                        end

                        // Check a verify read, then pulse again or end the loop
                        PH_VERIFY: begin
                            if (captured[op_col]) begin
                                loop_ok <= 1'b1;
                                phase   <= PH_LOOP_END;
                            end else if (pulses == PULSE_LIMIT) begin
                                loop_ok <= 1'b0;
                                phase   <= PH_LOOP_END;
                            end else begin
                                pulses <= pulses + 1'b1;
                                phase  <= PH_PULSED;
                                state  <= ARM;
                            end
                        end

                        PH_PULSED: begin
                            phase <= PH_VERIFY;
                            state <= POWER;
                        end

                        // Go on from the end of a verify loop
                        // A field written without its enables is left by an interrupted repair.
                        // Bits can only be added, so that field holds a subset of the bits of
                        // the column it was meant for. The repair goes on only if the field is
                        // such a subset of the failed column, and the compare then shows whether
                        // S holds that column.
                        PH_LOOP_END: begin
                            case (loop_kind)
                                LOOP_DATA: begin
                                    if (loop_ok) begin
                                        bit_index <= bit_index + 1'b1;
                                        phase     <= PH_BIT;
                                    end else if (op_col == SPARE || code[4]
                                                 || (code[3:0] & ~op_col) != 4'd0) begin
                                        pgm_fail <= 1'b1;
                                        byte_run <= 1'b0;
                                        busy     <= 1'b0;
                                        state    <= IDLE;
                                    end else begin
                                        fail_row <= op_row[3:0];
                                        fail_col <= op_col;
                                        scan_row <= '0;
                                        phase    <= PH_COPY_ROW;
                                    end
                                end

                                LOOP_SPARE: begin
                                    if (loop_ok) begin
                                        scan_row <= scan_row + 1'b1;
                                        phase    <= PH_COPY_ROW;
                                    end else begin
                                        pgm_fail <= 1'b1;
                                        byte_run <= 1'b0;
                                        busy     <= 1'b0;
                                        state    <= IDLE;
                                    end
                                end

                                default: begin
                                    code_step <= code_step + 1'b1;
                                    if (code_step < 4'd12)
                                        phase <= PH_FIELD_BIT;
                                    else
                                        phase <= PH_ENABLE_BIT;
                                end
                            endcase
                        end

                        // Copy the failed column to S at the normal tap
                        PH_COPY_ROW: begin
                            if (scan_row == 5'd16) begin
                                scan_row <= '0;
                                phase    <= PH_COMPARE_ROW;
                            end else begin
                                op_row    <= scan_row;
                                op_verify <= 1'b0;
                                phase     <= PH_COPY;
                                state     <= POWER;
                            end
                        end

                        PH_COPY: begin
                            if (captured[fail_col] || scan_row[3:0] == fail_row) begin
                                op_col    <= SPARE;
                                op_verify <= 1'b1;
                                pulses    <= '0;
                                loop_kind <= LOOP_SPARE;
                                phase     <= PH_VERIFY;
                                state     <= POWER;
                            end else begin
                                scan_row <= scan_row + 1'b1;
                                phase    <= PH_COPY_ROW;
                            end
                        end

                        // Compare S with the failed column in every data row
                        PH_COMPARE_ROW: begin
                            if (scan_row == 5'd16) begin
                                code_step <= '0;
                                phase     <= PH_FIELD_BIT;
                            end else begin
                                op_row    <= scan_row;
                                op_verify <= 1'b0;
                                phase     <= PH_COMPARE;
                                state     <= POWER;
                            end
                        end

                        PH_COMPARE: begin
                            if (scan_row[3:0] == fail_row ? !captured[14]
                                                          : captured[14] != captured[fail_col]) begin
                                pgm_fail <= 1'b1;
                                byte_run <= 1'b0;
                                busy     <= 1'b0;
                                state    <= IDLE;
                            end else begin
                                scan_row <= scan_row + 1'b1;
                                phase    <= PH_COMPARE_ROW;
                            end
                        end

                        // Write the column fields, skipping the failed column itself
                        PH_FIELD_BIT: begin
                            if (code_step == 4'd12) begin
                                op_row    <= REPAIR_ROW;
                                op_verify <= 1'b1;
                                phase     <= PH_FIELD_CHECK;
                                state     <= POWER;
                            end else if (!step_value || step_column == fail_col) begin
                                code_step <= code_step + 1'b1;
                            end else begin
                                op_row    <= REPAIR_ROW;
                                op_col    <= step_column;
                                op_verify <= 1'b1;
                                pulses    <= '0;
                                loop_kind <= LOOP_CODE;
                                phase     <= PH_VERIFY;
                                state     <= POWER;
                            end
                        end

                        PH_FIELD_CHECK: begin
                            if (read_code[3:0] == fail_col) begin
                                phase <= PH_ENABLE_BIT;
                            end else begin
                                pgm_fail <= 1'b1;
                                byte_run <= 1'b0;
                                busy     <= 1'b0;
                                state    <= IDLE;
                            end
                        end

                        // Write the three enables last
                        PH_ENABLE_BIT: begin
                            if (code_step == 4'd15) begin
                                op_row    <= REPAIR_ROW;
                                op_verify <= 1'b1;
                                phase     <= PH_ENABLE_CHECK;
                                state     <= POWER;
                            end else if (step_column == fail_col) begin
                                code_step <= code_step + 1'b1;
                            end else begin
                                op_row    <= REPAIR_ROW;
                                op_col    <= step_column;
                                op_verify <= 1'b1;
                                pulses    <= '0;
                                loop_kind <= LOOP_CODE;
                                phase     <= PH_VERIFY;
                                state     <= POWER;
                            end
                        end

                        // Map the failed column to S and go on with the next bit
                        // The failed bit itself was written to S by the copy.
                        PH_ENABLE_CHECK: begin
                            if (read_code == {1'b1, fail_col}) begin
                                code      <= read_code;
                                bit_index <= bit_index + 1'b1;
                                phase     <= PH_BIT;
                            end else begin
                                pgm_fail <= 1'b1;
                                byte_run <= 1'b0;
                                busy     <= 1'b0;
                                state    <= IDLE;
                            end
                        end

                        // Check every bit of the byte at the normal tap, zeros too
                        default: begin
                            if (!final_match)
                                pgm_fail <= 1'b1;
                            if (!final_second && byte_col >= 4'd7) begin
                                op_row       <= {1'b0, byte_row + 4'd1};
                                op_verify    <= 1'b0;
                                final_second <= 1'b1;
                                state        <= POWER;
                            end else begin
                                byte_run <= 1'b0;
                                busy     <= 1'b0;
                                state    <= IDLE;
                            end
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
