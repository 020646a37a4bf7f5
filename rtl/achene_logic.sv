// achene-trim sequencer
`timescale 1ns/1ps

module achene_logic #(
    parameter int PULSE_CYCLES = 200
) (
    input  logic         clk,
    input  logic         rstn,
    input  logic         wake,
    input  logic         rd,
    input  logic         verify,
    input  logic         pgm,
    input  logic [7:0]   addr,
    input  logic         din,
    input  logic [15:0]  q,

    output logic         en,
    output logic         fast,
    output logic         vsel,
    output logic         pcg,
    output logic         load,
    output logic         hold,
    output logic         prog,
    output logic [2:0]   tap,
    output logic [15:0]  row,
    output logic [15:0]  whi,
    output logic [13:0]  slen,

    output logic [13:0]  dout,
    output logic         busy,
    output logic         valid,
    output logic         cal_fail,
    output logic         ref_err,
    output logic [2:0]   cal_tap,
    output logic [223:0] trim
);

    localparam int LEAD_CYCLES = 2;
    localparam int HOLD_CYCLES = 5;

    // Each WWLb driver releases up to 0.6 us after whi falls, so BUSY covers that delay.
    localparam int RELEASE_CYCLES = 8;
    localparam int COUNT_BITS  = PULSE_CYCLES > 8 ? $clog2(PULSE_CYCLES + 1) : 4;

    localparam logic [COUNT_BITS-1:0] LEAD_LOAD  = COUNT_BITS'(LEAD_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] PULSE_LOAD = COUNT_BITS'(PULSE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] HOLD_LOAD  = COUNT_BITS'(HOLD_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RELEASE_LOAD = COUNT_BITS'(RELEASE_CYCLES - 1);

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
        RELEASE
    } state_t;

    typedef enum logic [1:0] {
        KIND_USER,
        KIND_CAL,
        KIND_BOOT
    } kind_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic wake_sequence;
    logic [7:0] addr_held;
    logic din_held;

    logic reset_meta, reset_n;
    logic wake_meta, wake_sync;
    logic wake_last, rd_last, pgm_last;
    logic accept_wake, accept_rd, accept_pgm;

    logic first, second, pending, half;
    logic sensing;
    logic cap;
    logic [15:0] captured;
    kind_t first_kind, second_kind, pending_kind;
    logic [3:0] first_index, second_index, pending_index;

    logic launch;
    kind_t launch_kind;
    logic [3:0] launch_index;
    logic [3:0] launch_row;
    logic [2:0] launch_tap;

    logic [3:0] cal_next;
    logic [3:0] held_row;
    logic [2:0] next_tap;
    logic cal_launched;
    logic [3:0] boot_next;
    logic calibrated;
    logic ref_ok;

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

    assign held_row     = addr_held[7:4];
    assign next_tap     = cal_next[2:0];
    assign cal_launched = cal_next[3];

    // Launch reads two cycles apart
    // Read k + 1 launches at read k's capture edge. HOLD keeps SAEN, and so the latch outputs,
    // up through read k + 1's precharge, so the capture needs no idle cycle.
    assign sensing = first;

    // Choose the next read launch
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
                        launch_row = held_row;
                    end
                end
            end

            CALIBRATE: begin
                if (!sensing && calibrated) begin
                    launch      = 1'b1;
                    launch_kind = KIND_BOOT;
                end else if (!sensing && !cal_launched) begin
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
                    launch_row   = boot_next;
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

            if (launch)
                row <= 16'(1) << launch_row;
            else if (!first && !second)
                row <= '0;
        end
    end

    // Mark the second half of the launch cycle, and hold SAEN
    // HOLD rises in the middle of a read's second cycle, after its SAEN has fired, and falls
    // with the next read's LOAD. The SAEN delay passes it through one delay stage, so the latches
    // reset only after that precharge and before the replica trips again.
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
    assign pcg  = first && !half;
    assign load = half || second;
    assign cap  = second;

    // Capture the latch outputs
    // The latches hold from SAEN until HOLD falls, half a cycle after this capture edge, so q
    // needs no synchroniser here.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            captured <= '0;
        else if (cap)
            captured <= q;
    end

    assign dout = captured[13:0];

    // Take the result of each read
    assign ref_ok = !captured[14] && captured[15];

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

                KIND_BOOT: begin
                    for (int r = 0; r < 16; r++)
                        if (pending_index == 4'(r))
                            trim[14*r +: 14] <= captured[13:0];
                    if (!ref_ok)
                        ref_err <= 1'b1;
                    if (pending_index == 4'd15)
                        valid <= !cal_fail && !ref_err && ref_ok;
                end

                default: ;
            endcase
        end
    end

    // Step the sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            count         <= '0;
            wake_sequence <= 1'b0;
            addr_held     <= '0;
            din_held      <= 1'b0;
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
        end else begin
            case (state)
                IDLE: begin
                    if (accept_pgm) begin
                        state     <= LINES;
                        busy      <= 1'b1;
                        prog      <= 1'b1;
                        whi       <= ~(16'(1) << addr[7:4]);
                        addr_held <= addr;
                        din_held  <= din;
                        count     <= LEAD_LOAD;
                    end else if (accept_wake || accept_rd) begin
                        state         <= START;
                        busy          <= 1'b1;
                        en            <= 1'b1;
                        fast          <= 1'b1;
                        wake_sequence <= accept_wake;
                        vsel          <= accept_rd && verify;
                        tap           <= accept_wake ? 3'd0 : cal_tap;
                        addr_held     <= addr;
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
                        if (launch_kind == KIND_BOOT) begin
                            boot_next <= 4'd1;
                            state     <= BOOT;
                        end else begin
                            cal_next <= cal_next + 1'b1;
                        end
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
                        en    <= 1'b0;
                        vsel  <= 1'b0;
                        tap   <= '0;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                LINES: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else begin
                        if (din_held && addr_held[3:0] < 4'd14)
                            slen <= 14'(1) << addr_held[3:0];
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
                        prog  <= 1'b0;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
