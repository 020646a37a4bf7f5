// achene-trim logic testbench
`timescale 1ns/1ps

module achene_logic_tb;

    localparam int SHORT_PULSE  = 7;
    localparam int TEST_COUNT   = 35;
    localparam int READ_CYCLES  = 3;
    localparam int READ_SPACING = 3;
    localparam int FAST_CYCLES  = 2;
    localparam int SYNC_EDGES   = 3;
    localparam int RELEASE_EDGES = 2;
    localparam int HOLD_CYCLES   = 5;
    localparam int BYTE_LIMIT    = 40000;

    localparam realtime PERIOD        = 100.0;
    localparam realtime FIRST_EDGE    = 50.0;
    localparam realtime SAEN_DELAY    = 130.0;
    localparam realtime LATCH_RESET   = 5.0;
    localparam realtime CAPTURE_SETUP = 50.0;
    localparam realtime CAPTURE_HOLD  = 50.0;
    localparam realtime WAKE_LIMIT    = 20000.0;

    localparam int LINK_UNBLOWN   = 0;
    localparam int LINK_BLOWN     = 1;
    localparam int LINK_WEAK      = 2;
    localparam int LINK_DEAD      = 3;
    localparam int LINK_BETWEEN   = 4;
    localparam int LINK_DISTURBED = 5;

    typedef struct packed {
        logic        en;
        logic        fast;
        logic        vsel;
        logic        pcg;
        logic        load;
        logic        hold;
        logic        cap;
        logic        prog;
        logic        busy;
        logic [2:0]  tap;
        logic [2:0]  cal_tap;
        logic [16:0] row;
        logic [16:0] whi;
        logic [14:0] slen;
    } sample_t;

    typedef struct packed {
        int         cycle;
        logic [4:0] row;
        logic [2:0] tap;
        logic       vsel;
    } launch_t;

    localparam int REQUEST_WAKE = 0;
    localparam int REQUEST_RD   = 1;
    localparam int REQUEST_PGM  = 2;

    logic         clk = 1'b0;
    logic         rstn = 1'b1;
    logic         wake = 1'b0;
    logic         rd = 1'b0;
    logic         verify = 1'b0;
    logic         pgm = 1'b0;
    logic         byte_mode = 1'b0;
    logic [7:0]   addr = 8'h00;
    logic [7:0]   din = 8'h00;
    logic [16:0]  q;

    logic         en, fast, vsel, pcg, load, hold, prog;
    logic [2:0]   tap;
    logic [16:0]  row, whi;
    logic [14:0]  slen;
    logic [13:0]  dout;
    logic         busy, valid, cal_fail, ref_err, pgm_fail;
    logic [2:0]   cal_tap;
    logic [4:0]   repair;
    logic [223:0] trim;

    logic         short_en, short_fast, short_vsel, short_pcg, short_load, short_hold, short_prog;
    logic [2:0]   short_tap;
    logic [16:0]  short_row, short_whi;
    logic [14:0]  short_slen;
    logic [13:0]  short_dout;
    logic         short_busy, short_valid, short_cal_fail, short_ref_err, short_pgm_fail;
    logic [2:0]   short_cal_tap;
    logic [4:0]   short_repair;
    logic [223:0] short_trim;

    int failures = 0;
    int tests_done = 0;
    int cycle = 0;
    int reads_timed = 0;
    int captures_quiet = 0;
    int captures_checked = 0;
    int resets = 0;
    bit tracing = 1'b0;
    sample_t trace [0:1023];
    launch_t launches [0:255];
    int trace_size = 0;
    int launch_size = 0;
    int last_launch_cycle = -100;
    int last_launch_resets = -1;
    int capture_resets = -1;
    logic [16:0] last_row = '0;
    bit bitlines_charged = 1'b0;
    int discharge_samples = 0;

    logic [13:0] pattern [16];
    logic [13:0] marginal [16];
    int links [17][15];
    int link_pulses [17][15];
    logic [223:0] intended = '0;
    int pass_low = 2;
    int pass_high = 7;
    int bad_ref_row = -1;
    int settle_reads = 0;
    int reads_powered = 0;
    logic [16:0] latches = '0;
    int precharges = 0;
    int en_rise_cycle = 0;
    int fast_cycles = 0;
    bit cap_seen = 1'b0;
    bit capture_edge = 1'b0;
    logic [13:0] capture_value = '0;
    realtime capture_time = -1000.0;
    realtime latch_time = -1000.0;
    realtime fall_time = -1000.0;

    int wake_starts = 0;
    int read_starts = 0;
    int program_starts = 0;
    int byte_starts = 0;
    int valid_falls = 0;
    int last_wake_edges = 0;
    realtime request_time = 0;
    realtime busy_rise = -1000.0, busy_fall = -1000.0, valid_rise = -1000.0;
    realtime reset_rise = -1000.0;

    realtime slen_rise = 0, slen_fall = 0, short_rise = 0, short_fall = 0;
    int phases [6] = '{0, 1, 49, 50, 51, 99};

    realtime pulse_start = 0.0;
    int pulse_row = -1;
    int pulse_column = -1;
    int pulse_resets = 0;
    bit pulse_clean = 1'b0;
    int full_pulses = 0;
    int blown_row = -1;
    int blown_column = -1;
    event blown;

    int window_sample = -1;
    int window_resets = 0;
    int window_slen_rise = -1;
    int window_slen_fall = -1;
    int window_whi_fall = -1;
    logic [16:0] window_whi = '0;
    int windows_checked = 0;

    achene_logic dut (.*);

    achene_logic #(
        .PULSE_CYCLES(SHORT_PULSE)
    ) short_dut (
        .clk, .rstn, .wake, .rd, .verify, .pgm, .byte_mode, .addr, .din, .q,
        .en(short_en), .fast(short_fast), .vsel(short_vsel), .pcg(short_pcg), .load(short_load),
        .hold(short_hold), .prog(short_prog), .tap(short_tap), .row(short_row), .whi(short_whi),
        .slen(short_slen), .dout(short_dout), .busy(short_busy), .valid(short_valid),
        .cal_fail(short_cal_fail), .ref_err(short_ref_err), .pgm_fail(short_pgm_fail),
        .cal_tap(short_cal_tap), .repair(short_repair), .trim(short_trim)
    );

    // Run the 10 MHz clock
    always #50 clk = ~clk;

    always @(posedge clk)
        cycle++;

    always @(negedge clk)
        fall_time = $realtime;

    // Count and report checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    function automatic int row_index(input logic [16:0] lines);
        for (int r = 0; r < 17; r++)
            if (lines === 17'(1) << r)
                return r;
        return -1;
    endfunction

    // Find the one row that a pulse leaves low
    function automatic int pulse_row_index(input logic [16:0] lines);
        return row_index(~lines);
    endfunction

    function automatic int column_index(input logic [14:0] lines);
        for (int c = 0; c < 15; c++)
            if (lines === 15'(1) << c)
                return c;
        return -1;
    endfunction

    // Vote on the three copies of the repair code
    function automatic logic [4:0] majority(input logic [16:0] word);
        logic [4:0] vote;
        for (int j = 0; j < 5; j++)
            vote[j] = (word[j] & word[5 + j]) | (word[j] & word[10 + j])
                      | (word[5 + j] & word[10 + j]);
        return vote;
    endfunction

    // Put S in place of the column that a repair code names
    function automatic logic [13:0] substitute(input logic [16:0] word, input logic [4:0] code);
        logic [13:0] data;
        data = word[13:0];
        if (code[4] && code[3:0] < 14)
            data[code[3:0]] = word[14];
        return data;
    endfunction

    // Count the rising CLK edges after one time, up to and including another
    function automatic int edges_between(input realtime from_time, input realtime to_time);
        return $rtoi((to_time - FIRST_EDGE) / PERIOD) - $rtoi((from_time - FIRST_EDGE) / PERIOD);
    endfunction

    // Read one link of the array
    // A link between the thresholds reads 1 at the normal tap and 0 at the verify tap, and a
    // disturbed link reads 1 without having been programmed.
    function automatic logic link_reads(input int r, input int c, input logic verify_tap);
        case (links[r][c])
            LINK_BLOWN, LINK_DISTURBED: return 1'b1;
            LINK_BETWEEN: return !verify_tap;
            default: return 1'b0;
        endcase
    endfunction

    // Answer a read as the array does
    // Below the passing window nothing has developed, so REF1 reads 0; above it REF0 reads 1.
    function automatic logic [16:0] sense(input int r, input int t, input logic verify_tap);
        logic [16:0] value;
        value = '0;
        for (int c = 0; c < 15; c++)
            value[c] = link_reads(r, c, verify_tap);
        if (t < pass_low)
            value = '0;
        else if (t > pass_high)
            value[16:15] = 2'b11;
        else
            value[16:15] = 2'b10;
        if (r == bad_ref_row)
            value[15] = 1'b1;
        return value;
    endfunction

    // Blow a link after one full pulse
    // A weak link needs a second full pulse, and a dead link never blows.
    task automatic blow(input int r, input int c);
        link_pulses[r][c]++;
        full_pulses++;
        case (links[r][c])
            LINK_UNBLOWN, LINK_BETWEEN: links[r][c] = LINK_BLOWN;
            LINK_WEAK: if (link_pulses[r][c] >= 2) links[r][c] = LINK_BLOWN;
            default: ;
        endcase
        blown_row = r;
        blown_column = c;
        -> blown;
    endtask

    // Follow each SL pulse of the full-length instance
    // The pulse blows its link only if exactly one SL was high for the whole PULSE_CYCLES, with
    // every other row's WWLb up and no reset.
    always @(slen) begin
        if (slen !== '0) begin
            if (pulse_column >= 0) begin
                pulse_clean = 1'b0;
            end else begin
                pulse_start  = $realtime;
                pulse_column = column_index(slen);
                pulse_row    = pulse_row_index(whi);
                pulse_resets = resets;
                pulse_clean  = pulse_column >= 0 && pulse_row >= 0 && prog === 1'b1;
            end
        end else if (pulse_column >= 0) begin
            if (pulse_clean && rstn === 1'b1 && resets == pulse_resets
                && $realtime - pulse_start >= 100.0 * dut.PULSE_CYCLES - 0.01)
                blow(pulse_row, pulse_column);
            pulse_column = -1;
        end
    end

    always @(whi)
        if (pulse_column >= 0)
            pulse_clean = 1'b0;

    // Drive the sense latches
    task automatic set_latches(input logic [16:0] value);
        realtime since;
        since = $realtime - capture_time;
        if (rstn === 1'b1 && since < CAPTURE_HOLD)
            check(1'b0, $sformatf("latch outputs moved %0.1f ns after the capture edge", since));
        else if (rstn === 1'b1 && capture_time > latch_time)
            captures_quiet++;
        latches = value;
        latch_time = $realtime;
    endtask

    assign q = latches;

    // Reset the latches when SAEN falls
    // SAEN follows the replica while LOAD is high and is kept high by HOLD. The SAEN delay
    // stretches its fall, so the latches reset a few ns after the later of the two ends.
    task automatic reset_latches();
        #(LATCH_RESET);
        set_latches('0);
    endtask

    always @(negedge hold)
        reset_latches();

    always @(negedge load)
        if (hold !== 1'b1)
            reset_latches();

    // Take the latch outputs at each capture edge
    // The capture edge is the rising edge after a cycle with cap high. SAEN fires 70 ns before
    // it, so the latches must have settled half a cycle before it.
    always @(negedge clk)
        cap_seen = dut.cap === 1'b1;

    always @(posedge clk) begin
        capture_edge = cap_seen && rstn === 1'b1;
        if (capture_edge) begin
            capture_time = $realtime;
            capture_resets = resets;
            capture_value = substitute(q, repair);
            check($realtime - latch_time >= CAPTURE_SETUP,
                  $sformatf("latch outputs moved %0.1f ns before the capture edge",
                            $realtime - latch_time));
        end
    end

    // Check the RTL capture
    always @(negedge clk)
        if (capture_edge && rstn === 1'b1) begin
            captures_checked++;
            check(dout === capture_value,
                  $sformatf("dout %h after the capture edge, latches %h", dout, capture_value));
        end

    always @(dout)
        if (rstn === 1'b1)
            check(capture_edge && $realtime == capture_time,
                  $sformatf("dout moved to %h off a capture edge", dout));

    // Check that HOLD moves only on falling edges
    always @(hold)
        if (rstn === 1'b1)
            check(clk === 1'b0 && $realtime == fall_time,
                  $sformatf("hold moved to %b off a falling edge", hold));

    // Follow the sequences
    // A VALID that falls must fall at the edge that accepts a wake.
    always @(negedge rstn)
        resets++;

    always @(posedge en) begin
        reads_powered = 0;
        en_rise_cycle = cycle;
        fast_cycles = 0;
    end

    always @(posedge clk)
        if (fast === 1'b1)
            fast_cycles++;

    always @(posedge dut.reset_n)
        reset_rise = $realtime;

    always @(negedge busy)
        busy_fall = $realtime;

    always @(posedge valid)
        valid_rise = $realtime;

    always @(posedge busy) begin : start_monitor
        busy_rise = $realtime;
        #1;
        if (rstn === 1'b1) begin
            if (prog === 1'b1)
                program_starts++;
            else if (dut.byte_run === 1'b1)
                byte_starts++;
            else if (dut.wake_sequence === 1'b1)
                wake_starts++;
            else
                read_starts++;
        end
    end

    always @(negedge valid) begin : valid_monitor
        realtime fall;
        bit in_reset;
        fall = $realtime;
        in_reset = rstn !== 1'b1;
        #2;
        if (!in_reset) begin
            valid_falls++;
            check(busy_rise == fall && busy === 1'b1 && dut.wake_sequence === 1'b1,
                  "valid cleared without a wake");
        end
    end

    // Follow every read launch
    // A read launches when a row rises, or when the selection moves to another row. Reads of a
    // sequence launch three cycles apart, one cycle after the capture edge of the read before,
    // and the bitlines precharge in that cycle.
    always @(posedge pcg)
        precharges++;

    always @(row) begin : launch_monitor
        launch_t entry;
        bit chained, rising;
        rising = rstn === 1'b1 && row !== '0 && row !== last_row;
        last_row = row;
        if (rising) begin
            entry.cycle = cycle;
            entry.row   = 5'(row_index(row));
            entry.tap   = tap;
            entry.vsel  = vsel;
            if (launch_size < 256)
                launches[launch_size] = entry;
            launch_size++;
            check(row_index(row) >= 0, $sformatf("launch with row %h not one-hot", row));
            chained = resets == last_launch_resets && cycle - last_launch_cycle == READ_SPACING;
            if (resets == last_launch_resets)
                check(cycle - last_launch_cycle >= READ_SPACING,
                      $sformatf("launch %0d cycles after the one before", cycle - last_launch_cycle));
            check(chained == (resets == capture_resets && $realtime == capture_time + PERIOD),
                  "launch not one cycle after the capture edge of the read before");
            check(!bitlines_charged, "row rose on bitlines that the read before left charged");
            if (!chained)
                check(cycle - en_rise_cycle == (dut.wake_sequence ? FAST_CYCLES : 1)
                      && fast_cycles == cycle - en_rise_cycle,
                      $sformatf("read from power-down after %0d cycles of EN and %0d of FAST",
                                cycle - en_rise_cycle, fast_cycles));
            last_launch_cycle = cycle;
            last_launch_resets = resets;
            fork
                follow_read(row, tap, vsel);
            join_none
        end
    end

    // Follow the bitline charge
    // LOAD may leave a bitline charged. Two samples in a row, half a cycle apart, with every row
    // off and the bitlines held low (PCG high or EN low) count as a discharge.
    always @(posedge load)
        bitlines_charged = 1'b1;

    always @(clk) begin : discharge_monitor
        #25;
        if (row === '0 && load === 1'b0 && (pcg === 1'b1 || en === 1'b0))
            discharge_samples++;
        else
            discharge_samples = 0;
        if (discharge_samples >= 2)
            bitlines_charged = 1'b0;
    end

    // Check a read step unless a reset has ended the read
    task automatic check_read(input int start, input bit condition, input string message);
        if (resets == start)
            check(condition, message);
    endtask

    // The first settle_reads reads after en rises return 0 everywhere, as from an unsettled VREF.
    task automatic follow_read(input logic [16:0] lines, input logic [2:0] delay_tap,
                               input logic verify_tap);
        int r, start, number, precharge;
        logic [16:0] sensed;
        r = row_index(lines);
        start = resets;
        number = reads_powered;
        reads_powered++;

        // Count this read's own precharge, which may rise in the same step as its row
        #1;
        precharge = precharges;
        check_read(start, load === 1'b0 && dut.cap === 1'b0 && pcg === 1'b1,
                   "load or cap high, or pcg low, at launch");
        check_read(start, hold === 1'b0, "hold of the read before still high at launch");

        #39;
        check_read(start, row === lines && tap === delay_tap && vsel === verify_tap,
                   "row, tap or vsel moved before sensing");
        check_read(start, en === 1'b1 && fast === 1'b0 && prog === 1'b0,
                   "read without en, or with fast or prog");
        if (r >= 0 && en === 1'b1 && fast === 1'b0)
            sensed = number < settle_reads ? '0 : sense(r, delay_tap, verify_tap);
        else
            sensed = 'x;

        #9;
        check_read(start, pcg === 1'b1 && load === 1'b0 && dut.cap === 1'b0 && hold === 1'b0,
                   "pcg low, load high or hold high before t0+50");
        #2;
        check_read(start, pcg === 1'b0 && load === 1'b1 && dut.cap === 1'b0,
                   "pcg or load wrong after t0+50");
        #48;
        check_read(start, pcg === 1'b0 && load === 1'b1 && dut.cap === 1'b0 && hold === 1'b0,
                   "cap or hold high before t0+100");
        #2;
        check_read(start, pcg === 1'b0 && load === 1'b1 && dut.cap === 1'b1,
                   "cap low after t0+100");

        // Fire SAEN
        // A latch whose precharge a later read has already started keeps that read's zeros.
        #(SAEN_DELAY - 101.0);
        if (resets == start && precharges == precharge)
            set_latches(sensed);

        #19;
        check_read(start, hold === 1'b0 && load === 1'b1, "hold high before SAEN's half cycle");
        #2;
        check_read(start, hold === 1'b1 && load === 1'b1 && dut.cap === 1'b1,
                   "hold low in the middle of the second cycle");

        #48;
        check_read(start, load === 1'b1 && dut.cap === 1'b1 && row === lines && tap === delay_tap
                          && en === 1'b1, "read ended before t0+200");
        check_read(start, pcg === 1'b0, "next read launched before t0+200");
        #2;
        check_read(start, load === 1'b0 && dut.cap === 1'b0, "load or cap still high after t0+200");
        check_read(start, hold === 1'b1, "hold fell at the capture edge");
        check_read(start, row === '0, "row still high after the capture edge");

        // Check the latches are held past the capture edge
        #48;
        check_read(start, hold === 1'b1 && en === 1'b1, "hold or en fell before t0+250");
        #2;
        check_read(start, hold === 1'b0, "hold still high after t0+250");

        // Check the last read of a sequence holds its controls to the end
        #45;
        if (precharges == precharge)
            check_read(start, tap === delay_tap && vsel === verify_tap && en === 1'b1,
                       "tap, vsel or en moved before t0+300");
        reads_timed++;
    endtask

    // Time the program pulses
    always @(slen)
        if (slen !== '0)
            slen_rise = $realtime;
        else
            slen_fall = $realtime;

    always @(short_slen)
        if (short_slen !== '0)
            short_rise = $realtime;
        else
            short_fall = $realtime;

    // Record one sample a cycle
    always @(posedge clk) begin
        #25;
        if (tracing && trace_size < 1024) begin
            trace[trace_size] = {en, fast, vsel, pcg, load, hold, dut.cap, prog, busy, tap, cal_tap,
                                 row, whi, slen};
            trace_size++;
        end
    end

    // Hold the invariants in every cycle
    always @(posedge clk) begin
        #25;
        check_invariants();
        follow_pulse_window();
        #50;
        check_invariants();
    end

    function automatic logic output_parity();
        return ^{en, fast, vsel, pcg, load, hold, prog, tap, row, whi, slen, dout, busy, valid,
                 cal_fail, ref_err, pgm_fail, cal_tap, repair, trim};
    endfunction

    // Check the order of every program window
    // WWLb rises with PROG, SL follows two cycles later for the whole pulse, WWLb is released
    // HOLD_CYCLES after SL falls, and PROG falls RELEASE_CYCLES after that.
    task automatic follow_pulse_window();
        if (rstn !== 1'b1 || resets != window_resets) begin
            window_sample = -1;
            window_resets = resets;
            return;
        end
        if (prog === 1'b1 && window_sample < 0) begin
            window_sample    = 0;
            window_whi       = whi;
            window_slen_rise = -1;
            window_slen_fall = -1;
            window_whi_fall  = -1;
            check(pulse_row_index(whi) >= 0, $sformatf("prog rose with whi %h", whi));
            check(slen === '0, "slen rose with prog");
        end else if (prog === 1'b1) begin
            window_sample++;
            if (slen !== '0 && window_slen_rise < 0)
                window_slen_rise = window_sample;
            if (slen === '0 && window_slen_rise >= 0 && window_slen_fall < 0)
                window_slen_fall = window_sample;
            if (whi === '0 && window_whi_fall < 0)
                window_whi_fall = window_sample;
            check(whi === (window_whi_fall < 0 ? window_whi : 17'd0),
                  $sformatf("whi %h moved inside a program window", whi));
            check(slen === '0 || (window_slen_fall < 0 && whi === window_whi),
                  "slen high after its fall or without whi");
        end else if (window_sample >= 0) begin
            window_sample++;
            if (window_slen_rise >= 0)
                check(window_slen_rise == 2 && window_slen_fall - window_slen_rise == dut.PULSE_CYCLES
                      && window_whi_fall - window_slen_fall == HOLD_CYCLES,
                      $sformatf("pulse window: slen at %0d for %0d cycles, whi %0d after", window_slen_rise,
                                window_slen_fall - window_slen_rise, window_whi_fall - window_slen_fall));
            else
                check(window_whi_fall == 2 + dut.PULSE_CYCLES + HOLD_CYCLES,
                      $sformatf("program window without slen: whi fell at %0d", window_whi_fall));
            check(window_sample - window_whi_fall == dut.RELEASE_CYCLES,
                  $sformatf("prog fell %0d cycles after whi", window_sample - window_whi_fall));
            windows_checked++;
            window_sample = -1;
        end
    endtask

    task automatic check_invariants();
        if (rstn !== 1'b1)
            return;
        check(output_parity() !== 1'bx && dut.cap !== 1'bx, "unknown output");
        check($countones(row) <= 1, $sformatf("row %h has more than one line", row));
        check(row === '0 || (en === 1'b1 && prog === 1'b0), "row high without en or with prog");
        check(!(fast === 1'b1 && en !== 1'b1), "fast without en");
        check(!(vsel === 1'b1 && en !== 1'b1), "vsel without en");
        check(!((pcg | load | hold | dut.cap) === 1'b1 && en !== 1'b1), "read strobe without en");
        check(!(prog === 1'b1 && (en | fast | pcg | load | hold | dut.cap) !== 1'b0),
              "read controls during program");
        check(whi === '0 || prog === 1'b1, "whi without prog");
        check(slen === '0 || (prog === 1'b1 && $countones(slen) == 1 && $countones(whi) == 16),
              $sformatf("slen %h with whi %h", slen, whi));
        check(busy === 1'b1 || (en | fast | prog | vsel) === 1'b0, "idle but not powered down");
    endtask

    // Move to the middle of a low phase
    task automatic quiet();
        @(negedge clk);
        #10;
    endtask

    task automatic ticks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Check the reset state at once
    task automatic check_reset_state(input string where);
        check({en, fast, vsel, pcg, load, hold, prog, tap, dut.cap, row, whi, slen} === '0,
              {where, ": an analog control is not 0"});
        check(dout === '0, {where, ": dout is not 0"});
        check(busy === 1'b0 && valid === 1'b0 && cal_fail === 1'b0 && ref_err === 1'b0
              && pgm_fail === 1'b0, {where, ": busy or a flag is not 0"});
        check(cal_tap === 3'd7, {where, ": cal_tap is not 7"});
        check(repair === 5'd0, {where, ": repair is not 0"});
        check(trim === '0, {where, ": trim is not 0"});
    endtask

    // Release RSTN and wait until a request can count
    // The release passes two flip-flops, and the edge detectors then need one edge that sees
    // every request low.
    task automatic release_reset();
        rstn = 1'b1;
        ticks(RELEASE_EDGES + 1);
        check(dut.reset_n === 1'b1, "sequencer still in reset after its release");
    endtask

    task automatic reset_macro();
        quiet();
        rstn = 1'b0;
        #0.001;
        check_reset_state("reset");
        ticks(3);
        quiet();
        release_reset();
    endtask

    task automatic drive(input int request, input logic level);
        case (request)
            REQUEST_WAKE: wake = level;
            REQUEST_RD:   rd = level;
            default:      pgm = level;
        endcase
    endtask

    // Start a trace
    task automatic start_trace();
        quiet();
        trace_size = 0;
        launch_size = 0;
        tracing = 1'b1;
    endtask

    // Raise a request and run it to idle
    // A negative offset raises it in the middle of a low phase, otherwise that many ns after a
    // rising edge. A positive width lowers it again after that many ns.
    task automatic run_request(input int request, input int limit, input realtime offset,
                               input realtime width, output int cycles);
        int edges, expected;
        start_trace();
        if (offset >= 0.0) begin
            @(posedge clk);
            #(offset);
        end
        request_time = $realtime;
        drive(request, 1'b1);
        if (width > 0.0) begin
            #(width);
            drive(request, 1'b0);
        end

        // Wait for the acceptance
        // WAKE passes two synchroniser flip-flops before its edge detector. A rise at the very
        // instant of an edge may be taken at that edge, one edge sooner.
        edges = 0;
        while (busy !== 1'b1 && edges <= SYNC_EDGES) begin
            @(posedge clk);
            #25;
            edges++;
        end
        check(busy === 1'b1 && busy_rise > request_time, "request not accepted");
        expected = request == REQUEST_WAKE ? SYNC_EDGES : 1;
        edges = edges_between(request_time, busy_rise);
        check(edges == expected || (offset == 0.0 && edges == expected - 1),
              $sformatf("request accepted %0d edges after its rise, expected %0d", edges,
                        expected));

        cycles = 0;
        while (busy === 1'b1 && cycles < limit) begin
            @(posedge clk);
            #25;
            cycles++;
        end
        check(busy === 1'b0, $sformatf("still busy after %0d cycles", limit));
        ticks(3);
        tracing = 1'b0;
        quiet();
        if (width <= 0.0)
            drive(request, 1'b0);
    endtask

    // Find the first sample of the sequence
    function automatic int first_busy();
        sample_t s;
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            if (s.busy)
                return i;
        end
        return trace_size;
    endfunction

    // Count the fast-start cycles before the first launch
    task automatic check_fast_start(input int expected);
        int index, start;
        sample_t s;
        start = first_busy();
        index = start;
        s = trace[index];
        while (index < trace_size && s.en && s.fast && !s.pcg) begin
            index++;
            s = trace[index];
        end
        check(index - start == expected,
              $sformatf("fast start of %0d cycles, expected %0d", index - start, expected));
        check(index < trace_size && s.pcg && !s.fast && s.en, "no launch right after the fast start");
        for (int i = index; i < trace_size; i++) begin
            s = trace[i];
            check(!s.fast, "fast high during reads");
        end
    endtask

    // Check that en stays high without a gap and falls at the end
    task automatic check_power(input int expected_reads);
        int last, start;
        sample_t s;
        start = first_busy();
        last = -1;
        for (int i = 0; i < start; i++) begin
            s = trace[i];
            check(!s.en, "en high before the sequence was accepted");
        end
        for (int i = start; i < trace_size; i++) begin
            s = trace[i];
            if (s.en)
                last = i;
        end
        for (int i = start; i <= last; i++) begin
            s = trace[i];
            check(s.en, "en dropped inside a sequence");
        end
        s = trace[trace_size - 1];
        check(last >= 0 && last + 1 < trace_size && !s.en, "en did not fall at the end");
        check(launch_size == expected_reads,
              $sformatf("%0d reads, expected %0d", launch_size, expected_reads));
    endtask

    // Work out what a wake should give
    // A calibration read launched before an earlier tap's result is in passes or fails unseen.
    // The repair row read follows the last calibration read, and an enabled code naming a
    // column above 13 is not used.
    task automatic expect_wake(output logic [2:0] tap_out, output logic fail_out,
                               output logic error_out, output logic [223:0] trim_out,
                               output logic [4:0] repair_out, output logic legal_out,
                               output int cal_reads);
        int first_pass;
        logic [16:0] value;
        logic [4:0] code;
        first_pass = -1;
        for (int t = 0; t < 8 && first_pass < 0; t++) begin
            value = t < settle_reads ? '0 : sense(0, t, 1'b0);
            if (value[16:15] == 2'b10)
                first_pass = t;
        end
        fail_out = first_pass < 0;
        tap_out = fail_out ? 3'd7 : (first_pass == 7 ? 3'd7 : 3'(first_pass + 1));
        cal_reads = fail_out || first_pass > 5 ? 8 : first_pass + 2;

        value = cal_reads < settle_reads ? '0 : sense(16, tap_out, 1'b0);
        error_out = value[16:15] != 2'b10;
        code = majority(value);
        legal_out = !code[4] || code[3:0] < 14;
        repair_out = code[4] && legal_out ? code : 5'd0;

        for (int r = 0; r < 16; r++) begin
            value = cal_reads + 1 + r < settle_reads ? '0 : sense(r, tap_out, 1'b0);
            trim_out[14*r +: 14] = substitute(value, repair_out);
            if (value[16:15] != 2'b10)
                error_out = 1'b1;
        end
    endtask

    // Run one wake at a phase of CLK and check it against the model
    task automatic wake_at_phase(input string name, input realtime offset, input realtime width,
                                 output int cycles);
        logic [2:0] expected_tap;
        logic expected_fail, expected_error, expected_legal;
        logic [223:0] expected_trim;
        logic [4:0] expected_repair;
        logic [2:0] previous_tap;
        int boot_first, cal_reads, expected_cycles, expected_edges;
        int wakes, reads, programs, falls, to_valid, to_idle, first;
        bit was_valid;
        sample_t s;
        launch_t entry, prior;

        expect_wake(expected_tap, expected_fail, expected_error, expected_trim, expected_repair,
                    expected_legal, cal_reads);
        previous_tap = cal_tap;
        was_valid = valid;
        wakes = wake_starts;
        reads = read_starts;
        programs = program_starts;
        falls = valid_falls;
        run_request(REQUEST_WAKE, 400, offset, width, cycles);

        // Count the sequences that ran
        check(wake_starts - wakes == 1 && read_starts == reads && program_starts == programs,
              $sformatf("%s: %0d wakes, %0d reads and %0d programs started, expected one wake",
                        name, wake_starts - wakes, read_starts - reads, program_starts - programs));
        check(valid_falls - falls == (was_valid ? 1 : 0),
              $sformatf("%s: valid fell %0d times", name, valid_falls - falls));

        // Count the edges from WAKE to VALID
        // They are the synchroniser and the acceptance, the fast start, the reads three cycles
        // apart (calibration, the repair row and 16 rows) and the last read's result. BUSY falls
        // one edge later.
        expected_edges = SYNC_EDGES + FAST_CYCLES + READ_SPACING * (cal_reads + 16) + READ_CYCLES;
        to_idle = edges_between(request_time, busy_fall);
        check(to_idle == expected_edges + 1 || (offset == 0.0 && to_idle == expected_edges),
              $sformatf("%s: BUSY fell %0d edges after WAKE, expected %0d", name, to_idle,
                        expected_edges + 1));
        check(busy_fall - request_time <= WAKE_LIMIT,
              $sformatf("%s: wake took %0.1f ns", name, busy_fall - request_time));
        if (valid === 1'b1) begin
            to_valid = edges_between(request_time, valid_rise);
            check(valid_rise > request_time && (to_valid == expected_edges
                  || (offset == 0.0 && to_valid == expected_edges - 1)),
                  $sformatf("%s: VALID rose %0d edges after WAKE, expected %0d", name, to_valid,
                            expected_edges));
            check(valid_rise - request_time <= WAKE_LIMIT,
                  $sformatf("%s: WAKE to VALID took %0.1f ns", name, valid_rise - request_time));
            last_wake_edges = to_valid;
            $display("  %s: %0d cycles from WAKE to VALID (%0.2f us), %0d busy, cal_tap %0d",
                     name, to_valid, (valid_rise - request_time) / 1000.0, cycles, cal_tap);
        end else begin
            last_wake_edges = to_idle - 1;
            $display({"  %s: %0d cycles from WAKE to the last result, %0d busy, cal_tap %0d, ",
                      "valid %b, cal_fail %b, ref_err %b, repair %b"}, name, to_idle - 1, cycles,
                     cal_tap, valid, cal_fail, ref_err, repair);
        end

        // Expect the fast start, every read in turn and the finish cycle
        check(cycles < 200, $sformatf("%s: wake took %0d cycles", name, cycles));
        expected_cycles = FAST_CYCLES + READ_SPACING * (cal_reads + 16) + READ_CYCLES + 1;
        check(cycles == expected_cycles,
              $sformatf("%s: wake took %0d cycles, expected %0d", name, cycles, expected_cycles));
        check(launch_size == cal_reads + 17,
              $sformatf("%s: %0d reads, expected %0d calibration, the repair row and 16 boot",
                        name, launch_size, cal_reads));
        first = first_busy();
        s = trace[first];
        check(first < trace_size && s.cal_tap === previous_tap,
              $sformatf("%s: cal_tap changed before calibration finished", name));
        check_fast_start(FAST_CYCLES);
        check_power(launch_size);
        check(cal_tap === expected_tap, $sformatf("%s: cal_tap %0d, expected %0d", name, cal_tap,
                                                  expected_tap));
        check(cal_fail === expected_fail, $sformatf("%s: cal_fail %b", name, cal_fail));
        check(ref_err === expected_error, $sformatf("%s: ref_err %b", name, ref_err));
        check(valid === (!expected_fail && !expected_error && expected_legal),
              $sformatf("%s: valid %b", name, valid));
        check(repair === expected_repair, $sformatf("%s: repair %b, expected %b", name, repair,
                                                    expected_repair));
        check(trim === expected_trim, $sformatf("%s: trim differs from the array", name));

        // Calibration reads row 0 at rising taps, then the repair row and every data row at cal_tap
        boot_first = launch_size - 16;
        check(boot_first >= 2, $sformatf("%s: no calibration reads", name));
        if (boot_first >= 2 && boot_first < 256) begin
            entry = launches[boot_first - 1];
            prior = launches[boot_first - 2];
            check(entry.row == 5'd16 && entry.tap == expected_tap && !entry.vsel
                  && entry.cycle - prior.cycle == READ_SPACING,
                  $sformatf("%s: repair row read at row %0d tap %0d, %0d cycles after the read before",
                            name, entry.row, entry.tap, entry.cycle - prior.cycle));
        end
        for (int i = 0; i < boot_first - 1 && i < 256; i++) begin
            entry = launches[i];
            check(entry.row == 0 && entry.tap == 3'(i) && !entry.vsel,
                  $sformatf("%s: calibration read %0d at row %0d tap %0d", name, i, entry.row,
                            entry.tap));
            if (i > 0) begin
                prior = launches[i - 1];
                check(entry.cycle - prior.cycle == READ_SPACING,
                      $sformatf("%s: calibration reads %0d and %0d %0d cycles apart", name, i - 1,
                                i, entry.cycle - prior.cycle));
            end
        end
        for (int r = 0; r < 16; r++) begin
            if (boot_first + r < 1 || boot_first + r >= launch_size || boot_first + r >= 256)
                continue;
            entry = launches[boot_first + r];
            prior = launches[boot_first + r - 1];
            check(entry.row == 5'(r) && entry.tap == expected_tap && !entry.vsel,
                  $sformatf("%s: boot read %0d at row %0d tap %0d", name, r, entry.row, entry.tap));
            check(entry.cycle - prior.cycle == READ_SPACING,
                  $sformatf("%s: boot read %0d %0d cycles after the read before", name, r,
                            entry.cycle - prior.cycle));
        end
        check(launch_size >= 16, $sformatf("%s: only %0d reads", name, launch_size));
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            check(!s.vsel && !s.prog, $sformatf("%s: vsel or prog during wake", name));
        end
    endtask

    task automatic wake_and_check(input string name, output int cycles);
        wake_at_phase(name, -1.0, -1.0, cycles);
    endtask

    // Pulse WAKE where no rising edge samples it
    task automatic wake_glitch(input string name, input realtime offset, input realtime width);
        int wakes, reads, programs, falls;
        logic was_valid;
        was_valid = valid;
        wakes = wake_starts;
        reads = read_starts;
        programs = program_starts;
        falls = valid_falls;
        start_trace();
        @(posedge clk);
        #(offset);
        wake = 1'b1;
        #(width);
        wake = 1'b0;
        ticks(SYNC_EDGES + 5);
        tracing = 1'b0;
        check(wake_starts == wakes && read_starts == reads && program_starts == programs
              && launch_size == 0 && busy === 1'b0,
              $sformatf("%s: a sequence started from a pulse no edge sampled", name));
        check(valid === was_valid && valid_falls == falls, $sformatf("%s: valid changed", name));
        $display("  %s: %0.1f ns pulse %0.1f ns after an edge started nothing, valid %b", name,
                 width, offset, valid);
    endtask

    // Run one RD and check DOUT
    task automatic read_and_check(input string name, input logic [7:0] address,
                                  input logic with_verify, input logic [2:0] expected_tap);
        int cycles;
        logic [16:0] expected;
        int r;
        sample_t s;
        launch_t entry;
        r = address[7:4];
        expected = sense(r, expected_tap, with_verify);
        quiet();
        addr = address;
        verify = with_verify;
        run_request(REQUEST_RD, 20, -1.0, -1.0, cycles);
        verify = 1'b0;
        check(cycles == 1 + READ_CYCLES,
              $sformatf("%s: RD took %0d cycles, expected %0d", name, cycles, 1 + READ_CYCLES));
        check_fast_start(1);
        check_power(1);
        entry = launches[0];
        check(launch_size == 1 && entry.row == 5'(r) && entry.tap == expected_tap
              && entry.vsel == with_verify,
              $sformatf("%s: %0d reads, row %0d tap %0d vsel %b", name, launch_size, entry.row,
                        entry.tap, entry.vsel));
        check(dout === substitute(expected, repair),
              $sformatf("%s: DOUT %h, expected %h", name, dout, substitute(expected, repair)));
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            check(s.vsel == (with_verify && s.busy), $sformatf("%s: vsel %b in cycle %0d", name, s.vsel, i));
        end
        $display("  %s: row %0d tap %0d, DOUT %h", name, r, expected_tap, dout);
    endtask

    // Run one program operation and check its lines
    task automatic program_and_check(input string name, input logic [7:0] address, input logic data,
                                     input logic [7:0] late_address, input logic late_data);
        int cycles, first_slen, slen_cycles, whi_after, r, c;
        logic [16:0] others;
        logic expect_slen;
        sample_t s, prior;
        r = address[7:4];
        c = address[3:0];
        others = ~(17'(1) << r);
        expect_slen = data && c < 15;

        start_trace();
        addr = address;
        din = {7'd0, data};
        pgm = 1'b1;
        @(posedge clk);
        #25;
        check(busy === 1'b1 && prog === 1'b1, {name, ": program not started"});
        addr = late_address;
        din = {~7'd0, late_data};
        cycles = 0;
        while (busy === 1'b1 && cycles < 400) begin
            @(posedge clk);
            #25;
            cycles++;
        end
        check(busy === 1'b0, {name, ": program did not finish"});
        ticks(2);
        tracing = 1'b0;
        quiet();
        pgm = 1'b0;
        addr = 8'h00;
        din = 1'b0;

        first_slen = -1;
        slen_cycles = 0;
        whi_after = 0;
        prior = '0;
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            if (s.busy)
                check(s.prog && !s.en && s.row == '0,
                      $sformatf("%s: prog low or en high in cycle %0d", name, i));
            if (s.slen != '0) begin
                if (first_slen < 0)
                    first_slen = i;
                slen_cycles++;
                check(s.slen == 15'(1) << c, $sformatf("%s: slen %h", name, s.slen));
            end
            if (s.whi != '0)
                check(s.whi == others, $sformatf("%s: whi %h, expected %h", name, s.whi, others));
            if (first_slen >= 0 && s.slen == '0 && s.whi != '0)
                whi_after++;
            if (s.whi == '0 && prior.whi != '0)
                check(s.prog || !s.busy, {name, ": prog fell before whi"});
            prior = s;
        end
        s = trace[0];
        check(trace_size > 0 && s.whi == others && s.slen == '0,
              {name, ": whi not raised at once, or slen with it"});

        if (expect_slen) begin
            check(first_slen == 2, $sformatf("%s: slen rose %0d cycles after whi", name, first_slen));
            check(slen_cycles == dut.PULSE_CYCLES,
                  $sformatf("%s: slen high %0d cycles", name, slen_cycles));
            check(slen_fall - slen_rise == 100.0 * dut.PULSE_CYCLES,
                  $sformatf("%s: pulse of %0.1f ns", name, slen_fall - slen_rise));
            check(whi_after >= 5, $sformatf("%s: whi held %0d cycles after slen", name, whi_after));
            check(short_fall - short_rise == 100.0 * SHORT_PULSE,
                  $sformatf("%s: short pulse of %0.1f ns", name, short_fall - short_rise));
        end else begin
            check(first_slen < 0, $sformatf("%s: slen rose", name));
        end
        check(cycles == 2 + dut.PULSE_CYCLES + 5 + dut.RELEASE_CYCLES,
              $sformatf("%s: program took %0d cycles", name, cycles));
        $display("  %s: row %0d column %0d din %b, %0d cycles, slen %0d cycles, whi %0d after",
                 name, r, c, data, cycles, slen_cycles, whi_after);
    endtask


    // Hold a request high through reset release
    task automatic hold_through_reset(input int request, input string name);
        sample_t s;
        quiet();
        rstn = 1'b0;
        drive(request, 1'b1);
        ticks(2);
        quiet();
        rstn = 1'b1;
        start_trace();
        ticks(10);
        tracing = 1'b0;
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            check(!s.busy && !s.en && !s.prog, {name, " held through reset started a sequence"});
        end
        check(launch_size == 0, {name, " held through reset started a read"});
        quiet();
        drive(request, 1'b0);
        ticks(2);
        quiet();
        drive(request, 1'b1);
        ticks(request == REQUEST_WAKE ? SYNC_EDGES : 1);
        #25;
        check(busy === 1'b1, {name, " raised again after reset not accepted"});
        quiet();
        drive(request, 1'b0);
        reset_macro();
    endtask

    // Release RSTN near a rising edge and check the sequencer leaves reset cleanly
    // A negative offset releases it that many ns before the edge.
    task automatic release_near_edge(input string name, input realtime offset);
        realtime release_time;
        int edges, cycles;
        bit unknown;
        quiet();
        rstn = 1'b0;
        #0.001;
        check_reset_state(name);
        ticks(2);
        @(posedge clk);
        #(offset < 0.0 ? PERIOD + offset : offset);
        release_time = $realtime;
        rstn = 1'b1;

        // Watch every output for four cycles
        unknown = 1'b0;
        for (int i = 0; i < 400; i++) begin
            #1;
            if (output_parity() === 1'bx && !unknown) begin
                unknown = 1'b1;
                check(1'b0, $sformatf("%s: an output is unknown %0d ns after the release", name,
                                      i + 1));
            end
        end
        edges = edges_between(release_time, reset_rise);
        check(reset_rise > release_time && (edges == RELEASE_EDGES
              || (offset == 0.0 && edges == RELEASE_EDGES - 1)),
              $sformatf("%s: reset ended %0d edges after the release, expected %0d", name, edges,
                        RELEASE_EDGES));
        check_reset_state({name, " after the release"});
        wake_and_check({name, "_wake"}, cycles);
        check(valid === 1'b1 && cal_tap === 3'd3, {name, ": wake after the release not valid"});
        $display("  %s: reset ended %0d edges after the release", name, edges);
    endtask

    // Place and preset trim bits in the array model
    task automatic preset_bit(input int n);
        links[n / 14][n % 14] = LINK_BLOWN;
        intended[n] = 1'b1;
    endtask

    task automatic preset_diagonal();
        for (int r = 0; r < 16; r++)
            preset_bit(14 * r + (r + 3) % 14);
    endtask

    task automatic preset_code(input logic [4:0] code, input int copies);
        for (int k = 0; k < copies; k++)
            for (int j = 0; j < 5; j++)
                if (code[j])
                    links[16][5 * k + j] = LINK_BLOWN;
    endtask

    // Kill every link of a column that is not blown, the repair row's included
    task automatic kill_column(input int c);
        for (int r = 0; r < 17; r++)
            if (links[r][c] != LINK_BLOWN)
                links[r][c] = LINK_DEAD;
    endtask

    // Find an unblown data link of a column, searching from a row
    function automatic int free_bit(input int c, input int from_row);
        for (int r = from_row; r < from_row + 16; r++)
            if (links[r % 16][c] != LINK_BLOWN)
                return 14 * (r % 16) + c;
        return -1;
    endfunction

    // Start a byte program and leave PGM high
    // DIN is the whole byte, so the bits that the array already holds are added to the new ones.
    task automatic start_byte(input string name, input int index, input logic [7:0] ones);
        int starts;
        logic [7:0] data;
        data = ones;
        for (int i = 0; i < 8; i++)
            if (8 * index + i < 224 && intended[8 * index + i])
                data[i] = 1'b1;
        starts = byte_starts;
        quiet();
        byte_mode = 1'b1;
        addr = 8'(index);
        din = data;
        pgm = 1'b1;
        @(posedge clk);
        #25;
        check(busy === 1'b1 && byte_starts == starts + 1, {name, ": byte program not started"});
        check(pgm_fail === 1'b0, {name, ": PGM_FAIL not cleared at the start"});
        for (int i = 0; i < 8; i++)
            if (data[i] && 8 * index + i < 224)
                intended[8 * index + i] = 1'b1;

        // Change the inputs, which the byte program must not take
        addr = ~addr;
        din = ~data;
        byte_mode = 1'b0;
    endtask

    // Run the byte program to its end and check that nothing follows BUSY
    task automatic finish_byte(input string name, input logic expect_fail, output int cycles);
        int launched;
        cycles = 0;
        while (busy === 1'b1 && cycles < BYTE_LIMIT) begin
            @(posedge clk);
            #25;
            cycles++;
        end
        check(busy === 1'b0, $sformatf("%s: still busy after %0d cycles", name, cycles));
        check(pgm_fail === expect_fail, $sformatf("%s: pgm_fail %b, expected %b", name, pgm_fail,
                                                  expect_fail));
        launched = precharges;
        ticks(4);
        check(precharges == launched && prog === 1'b0 && en === 1'b0 && busy === 1'b0,
              {name, ": activity after BUSY fell"});
    endtask

    task automatic program_byte(input string name, input int index, input logic [7:0] ones,
                                input logic expect_fail);
        int cycles, pulses_before;
        logic [7:0] data;
        pulses_before = full_pulses;
        start_byte(name, index, ones);
        data = ~din;
        finish_byte(name, expect_fail, cycles);
        quiet();
        pgm = 1'b0;
        addr = 8'h00;
        din = 8'h00;
        $display("  %s: byte %0d DIN %b, %0d cycles, %0d full pulses, pgm_fail %b, repair %b",
                 name, index, data, cycles, full_pulses - pulses_before, pgm_fail, repair);
    endtask

    // Wake and compare the result with what a repair should leave
    task automatic wake_expect(input string name, input logic [4:0] expected_repair,
                               input logic expected_valid, input logic [223:0] expected_trim);
        int cycles;
        wake_and_check(name, cycles);
        check(repair === expected_repair,
              $sformatf("%s: repair %b, expected %b", name, repair, expected_repair));
        check(valid === expected_valid, $sformatf("%s: valid %b, expected %b", name, valid,
                                                  expected_valid));
        check(trim === expected_trim,
              $sformatf("%s: %0d trim bits differ from the intended ones", name,
                        $countones(trim ^ expected_trim)));
    endtask

    // Wait for one link to take a full pulse
    task automatic wait_blow(input int r, input int c);
        while (!(blown_row == r && blown_column == c))
            @(blown);
    endtask

    // Repair a column whose every free link is dead
    task automatic dead_column(input int c);
        int n, index, i, cycles;
        string name;
        name = $sformatf("dead_column_%0d", c);
        clear_array();
        preset_diagonal();
        n = free_bit(c, c + 2);
        kill_column(c);
        index = n / 8;
        i = n % 8;
        program_byte(name, index, 8'(1 << i) | 8'(1 << ((i + 4) % 8)), 1'b0);
        check(repair === {1'b1, 4'(c)}, $sformatf("%s: repair %b", name, repair));
        check(link_pulses[n / 14][c] == dut.MAX_PULSES,
              $sformatf("%s: failed link took %0d pulses", name, link_pulses[n / 14][c]));
        check(links[n / 14][14] == LINK_BLOWN, $sformatf("%s: S not programmed in the failed row",
                                                       name));
        check(link_pulses[16][c] == 0, $sformatf("%s: the code bit in the failed column was pulsed",
                                                 name));
        wake_expect({name, "_wake"}, {1'b1, 4'(c)}, 1'b1, intended);
    endtask

    // Interrupt a repair with RSTN, wake, and retry the byte
    // Row 10 column 2 is dead with ones in column 2 at rows 1, 4 and 9, and byte 17 programs
    // rows 9 and 10. The code 1_0010 takes field bits in columns 1, 6 and 11 and enables in
    // columns 4, 9 and 14.
    localparam int AT_COPY_PULSE = 0;
    localparam int AT_COPY_BLOWN = 1;
    localparam int AT_COMPARE    = 2;
    localparam int AT_CODE_PULSE = 3;
    localparam int AT_CODE_BLOWN = 4;

    task automatic reset_in_repair(input string name, input int point, input int column,
                                   input bit expect_repaired);
        logic [223:0] unrepaired;
        int cycles;
        clear_array();
        preset_bit(14 * 1 + 2);
        preset_bit(14 * 4 + 2);
        preset_bit(14 * 9 + 2);
        preset_bit(14 * 0 + 7);
        preset_bit(14 * 12 + 11);
        links[10][2] = LINK_DEAD;
        blown_row = -1;
        blown_column = -1;
        start_byte(name, 17, 8'h41);

        case (point)
            AT_COPY_PULSE: begin
                wait (slen === 15'(1) << 14 && whi === ~(17'(1) << 4));
                ticks(50);
            end
            AT_COPY_BLOWN: begin
                wait_blow(4, 14);
                ticks(3);
            end
            AT_COMPARE: begin
                wait (dut.phase == dut.PH_COMPARE && dut.scan_row == 5'd8);
            end
            AT_CODE_PULSE: begin
                wait (slen === 15'(1) << column && whi === ~(17'(1) << 16));
                ticks(50);
            end
            default: begin
                wait_blow(16, column);
                ticks(3);
            end
        endcase

        // Reset in the middle of the repair
        quiet();
        rstn = 1'b0;
        #0.001;
        check_reset_state(name);
        pgm = 1'b0;
        addr = 8'h00;
        din = 8'h00;
        ticks(2);
        quiet();
        release_reset();

        unrepaired = intended;
        unrepaired[142] = 1'b0;
        wake_expect({name, "_wake"}, expect_repaired ? 5'b1_0010 : 5'd0, 1'b1,
                    expect_repaired ? intended : unrepaired);
        program_byte({name, "_retry"}, 17, 8'h41, 1'b0);
        wake_expect({name, "_retry_wake"}, 5'b1_0010, 1'b1, intended);
    endtask

    task automatic test_done(input string name);
        tests_done++;
        $display("done %s, failures so far %0d", name, failures);
    endtask

    // Clear the array model
    task automatic clear_array();
        for (int r = 0; r < 17; r++)
            for (int c = 0; c < 15; c++) begin
                links[r][c] = LINK_UNBLOWN;
                link_pulses[r][c] = 0;
            end
        intended = '0;
    endtask

    // Fill the stored pattern
    // Its marginal bits lie between the two thresholds.
    task automatic load_pattern();
        clear_array();
        for (int r = 0; r < 16; r++) begin
            pattern[r] = 14'((32'h9E37_79B9 * (r + 3)) >> 9);
            marginal[r] = pattern[r] & 14'(14'h0411 << (r % 4));
            for (int c = 0; c < 14; c++)
                if (pattern[r][c])
                    links[r][c] = marginal[r][c] ? LINK_BETWEEN : LINK_BLOWN;
            intended[14*r +: 14] = pattern[r];
        end
    endtask

    task automatic report();
        if (tests_done != TEST_COUNT) begin
            $display("FAIL %0d of %0d tests did not run", TEST_COUNT - tests_done, TEST_COUNT);
            failures += TEST_COUNT - tests_done;
        end
        if (reads_timed == 0) begin
            $display("FAIL no read was timed");
            failures++;
        end
        $display("reads timed = %0d", reads_timed);
        $display("program windows checked = %0d", windows_checked);
        $display("captures quiet = %0d", captures_quiet);
        $display("captures checked = %0d", captures_checked);
        $display("failures = %0d", failures);
    endtask

    // Stop a hung run
    initial begin
        #400ms;
        $display("FAIL watchdog stopped the run");
        failures++;
        report();
        $finish;
    end

    initial begin
        int cycles, starts;
        bit was_valid;
        logic [223:0] expected;
        sample_t s;
        launch_t entry;
        load_pattern();
        check((pattern[5] & marginal[5]) != '0, "pattern row 5 has no marginal bit");

        // Test reset values
        $display("test reset_state");
        #10;
        rstn = 1'b0;
        #0.001;
        check_reset_state("power-up reset");
        ticks(3);
        quiet();
        release_reset();
        check_reset_state("after release");
        test_done("reset_state");

        // Test an RD straight after reset
        $display("test rd_after_reset");
        read_and_check("rd_after_reset", 8'h70, 1'b0, 3'd7);
        test_done("rd_after_reset");

        // Test a wake on the stored pattern
        $display("test wake_pattern");
        wake_and_check("wake_pattern", cycles);
        check(cal_tap === 3'd3 && valid === 1'b1 && cal_fail === 1'b0 && ref_err === 1'b0,
              "wake_pattern: expected cal_tap 3 and valid");
        test_done("wake_pattern");

        // Test the tap search limits
        $display("test wake_taps");
        pass_low = 0;
        wake_and_check("wake_tap0", cycles);
        check(cal_tap === 3'd1 && valid === 1'b1, "wake_tap0: expected cal_tap 1");
        check(last_wake_edges == 62,
              $sformatf("wake_tap0: %0d cycles to VALID, expected 62", last_wake_edges));
        pass_low = 6;
        wake_and_check("wake_tap6", cycles);
        check(cal_tap === 3'd7 && valid === 1'b1, "wake_tap6: expected cal_tap 7");
        pass_low = 7;
        wake_and_check("wake_tap7", cycles);
        check(cal_tap === 3'd7 && valid === 1'b1, "wake_tap7: expected cal_tap 7");
        check(last_wake_edges == 80,
              $sformatf("wake_tap7: %0d cycles to VALID, expected 80", last_wake_edges));
        pass_low = 2;
        test_done("wake_taps");

        // Test calibration reads still in flight when a tap passes
        // Each tap's result is taken after the next tap's read has launched, so that read must be
        // ignored whether it passes or fails.
        $display("test wake_in_flight");
        pass_low = 6;
        pass_high = 6;
        wake_and_check("wake_tap6_only", cycles);
        check(cal_tap === 3'd7 && cal_fail === 1'b0,
              "wake_tap6_only: the failing tap 7 read in flight was taken");
        pass_low = 4;
        pass_high = 7;
        wake_and_check("wake_tap4", cycles);
        check(cal_tap === 3'd5 && cal_fail === 1'b0 && valid === 1'b1,
              "wake_tap4: the passing tap 5 read in flight was taken");
        pass_low = 2;
        test_done("wake_in_flight");

        // Test a wake with no passing tap
        $display("test wake_no_pass");
        wake_and_check("wake_pattern_again", cycles);
        check(cal_tap === 3'd3, "wake_pattern_again: expected cal_tap 3");
        pass_low = 8;
        wake_and_check("wake_no_pass", cycles);
        check(cal_fail === 1'b1 && cal_tap === 3'd7 && valid === 1'b0,
              "wake_no_pass: expected cal_fail, cal_tap 7 and no valid");
        pass_low = 2;
        test_done("wake_no_pass");

        // Test a wrong reference bit
        $display("test wake_bad_ref");
        bad_ref_row = 9;
        wake_and_check("wake_bad_ref", cycles);
        check(ref_err === 1'b1 && valid === 1'b0 && cal_fail === 1'b0,
              "wake_bad_ref: expected ref_err and no valid");
        bad_ref_row = -1;
        wake_and_check("wake_recovered", cycles);
        check(ref_err === 1'b0 && valid === 1'b1, "wake_recovered: flags not cleared by WAKE");
        test_done("wake_bad_ref");

        // Test a calibration that fails while the boot-load reads right
        $display("test wake_slow_start");
        settle_reads = 8;
        wake_and_check("wake_slow_start", cycles);
        check(cal_fail === 1'b1 && cal_tap === 3'd7 && ref_err === 1'b0 && valid === 1'b0,
              "wake_slow_start: expected cal_fail, cal_tap 7, no ref_err and no valid");

        // Raise WAKE again during the boot-load, which must not clear CAL_FAIL
        quiet();
        wake = 1'b1;
        ticks(30);
        quiet();
        wake = 1'b0;
        ticks(2);
        quiet();
        wake = 1'b1;
        wait (busy === 1'b0);
        quiet();
        wake = 1'b0;
        check(cal_fail === 1'b1 && valid === 1'b0, "wake_slow_start: second WAKE cleared cal_fail");
        settle_reads = 0;
        wake_and_check("wake_settled", cycles);
        check(cal_tap === 3'd3 && valid === 1'b1, "wake_settled: expected cal_tap 3 and valid");
        test_done("wake_slow_start");

        // Test RD of a row, with and without VERIFY
        $display("test rd_rows");
        read_and_check("rd_row5", 8'h5A, 1'b0, 3'd3);
        read_and_check("rd_row5_verify", 8'h53, 1'b1, 3'd3);
        check(dout === (pattern[5] & ~marginal[5]), "rd_row5_verify: verify tap not applied");
        read_and_check("rd_row12", 8'hC0, 1'b0, 3'd3);
        test_done("rd_rows");

        // Test inputs changed while busy
        $display("test busy_inputs");
        start_trace();
        addr = 8'h50;
        verify = 1'b0;
        rd = 1'b1;
        @(posedge clk);
        #25;
        addr = 8'h90;
        verify = 1'b1;
        ticks(6);
        tracing = 1'b0;
        quiet();
        rd = 1'b0;
        verify = 1'b0;
        entry = launches[0];
        check(launch_size == 1 && entry.row == 5'd5 && !entry.vsel,
              "busy_inputs: ADDR or VERIFY taken during RD");
        check(dout === pattern[5], "busy_inputs: DOUT not row 5");
        program_and_check("pgm_late_inputs", 8'h34, 1'b1, 8'hA7, 1'b0);
        program_and_check("pgm_late_din", 8'h34, 1'b0, 8'h34, 1'b1);
        test_done("busy_inputs");

        // Test the program pulse and its lines
        $display("test pgm_pulse");
        check(dut.PULSE_CYCLES == 200 && dut.MAX_PULSES == 4,
              "shipped PULSE_CYCLES is not 200 or MAX_PULSES not 4");
        program_and_check("pgm_r0_c0", 8'h00, 1'b1, 8'h00, 1'b1);
        program_and_check("pgm_r15_c13", 8'hFD, 1'b1, 8'hFD, 1'b1);
        program_and_check("pgm_r7_c9", 8'h79, 1'b1, 8'h79, 1'b1);
        program_and_check("pgm_r2_spare", 8'h2E, 1'b1, 8'h2E, 1'b1);
        check(links[2][14] == LINK_BLOWN, "pgm_r2_spare: S of row 2 not blown");
        test_done("pgm_pulse");

        // Test the operations that raise no SL
        $display("test pgm_no_sl");
        program_and_check("pgm_din0", 8'h62, 1'b0, 8'h62, 1'b0);
        program_and_check("pgm_c15", 8'h2F, 1'b1, 8'h2F, 1'b1);
        test_done("pgm_no_sl");

        // Test RSTN during a pulse
        $display("test pgm_reset");
        quiet();
        addr = 8'h62;
        din = 1'b1;
        pgm = 1'b1;
        wait (slen !== '0);
        ticks(40);
        #30;
        check(slen !== '0 && whi !== '0, "pgm_reset: no pulse to interrupt");
        rstn = 1'b0;
        #0.001;
        check(slen === '0 && whi === '0 && prog === 1'b0, "pgm_reset: slen or whi still high");
        check_reset_state("pgm_reset");
        check(short_slen === '0 && short_whi === '0, "pgm_reset: short instance lines still high");
        pgm = 1'b0;
        din = 1'b0;
        addr = 8'h00;
        ticks(2);
        quiet();
        release_reset();
        test_done("pgm_reset");

        // Test requests held high through reset
        $display("test held_through_reset");
        hold_through_reset(REQUEST_PGM, "PGM");
        hold_through_reset(REQUEST_RD, "RD");
        hold_through_reset(REQUEST_WAKE, "WAKE");
        test_done("held_through_reset");

        // Test WAKE and RD while PGM is high
        $display("test pgm_blocks");
        start_trace();
        addr = 8'h41;
        din = 1'b1;
        pgm = 1'b1;
        wake = 1'b1;
        ticks(30);
        check(prog === 1'b1 && slen === 15'(1) << 1, "pgm_blocks: PGM raised with WAKE did not program");
        quiet();
        wake = 1'b0;
        ticks(2);
        quiet();
        rd = 1'b1;
        verify = 1'b1;
        ticks(2);
        quiet();
        rd = 1'b0;
        wake = 1'b1;
        ticks(2);
        quiet();
        wake = 1'b0;
        wait (busy === 1'b0);
        ticks(3);
        quiet();
        wake = 1'b1;
        ticks(4);
        quiet();
        wake = 1'b0;
        rd = 1'b1;
        ticks(4);
        quiet();
        rd = 1'b0;
        ticks(4);
        tracing = 1'b0;
        check(launch_size == 0, "pgm_blocks: a read ran while PGM was high");
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            check(!s.en && !s.vsel, "pgm_blocks: en or vsel while PGM was high");
        end
        quiet();
        pgm = 1'b0;
        verify = 1'b0;
        din = 1'b0;
        ticks(2);
        read_and_check("rd_after_pgm", 8'h41, 1'b0, 3'd7);
        test_done("pgm_blocks");

        // Test requests while a sequence runs
        $display("test busy_requests");
        wake_and_check("wake_before_busy", cycles);
        starts = wake_starts + read_starts + program_starts;
        start_trace();
        addr = 8'h5F;
        din = 1'b1;
        verify = 1'b1;
        wake = 1'b1;
        ticks(5);
        quiet();
        wake = 1'b0;
        rd = 1'b1;
        pgm = 1'b1;
        ticks(3);
        quiet();
        rd = 1'b0;
        pgm = 1'b0;
        wake = 1'b1;
        ticks(3);
        quiet();
        wake = 1'b0;
        wait (busy === 1'b0);
        ticks(6);
        tracing = 1'b0;
        quiet();
        addr = 8'h00;
        din = 1'b0;
        verify = 1'b0;
        entry = launches[launch_size - 1];
        check(launch_size == 21 && entry.row == 5'd15,
              $sformatf("busy_requests: %0d reads, expected 4 calibration, the repair row and 16 boot",
                        launch_size));
        check(wake_starts + read_starts + program_starts == starts + 1,
              "busy_requests: a request started a second sequence");
        for (int i = 0; i < trace_size; i++) begin
            s = trace[i];
            check(!s.prog && !s.vsel, "busy_requests: PGM, RD or VERIFY taken during a wake");
        end
        check(valid === 1'b1, "busy_requests: wake not valid");
        test_done("busy_requests");

        // Test that a wake clears VALID at its acceptance
        $display("test wake_clears");
        quiet();
        wake = 1'b1;
        ticks(SYNC_EDGES - 1);
        #1;
        check(valid === 1'b1 && busy === 1'b0, "wake_clears: valid cleared before acceptance");
        @(posedge clk);
        #1;
        check(valid === 1'b0 && busy === 1'b1, "wake_clears: valid not cleared at acceptance");
        wait (busy === 1'b0);
        quiet();
        wake = 1'b0;
        check(valid === 1'b1, "wake_clears: valid not set again");
        test_done("wake_clears");

        // Test WAKE raised at several phases of CLK
        // WAKE is asynchronous to CLK. Each rise must start exactly one wake, and its fall nothing.
        $display("test wake_phases");
        foreach (phases[i]) begin
            starts = wake_starts + read_starts + program_starts;
            wake_at_phase($sformatf("wake_at_%0d_ns", phases[i]), 1.0 * phases[i], -1.0,
                          cycles);
            check(valid === 1'b1 && cal_tap === 3'd3,
                  $sformatf("wake_at_%0d_ns: expected cal_tap 3 and valid", phases[i]));
            ticks(SYNC_EDGES + 3);
            check(wake_starts + read_starts + program_starts == starts + 1,
                  $sformatf("wake_at_%0d_ns: the fall of WAKE started a sequence", phases[i]));
        end
        test_done("wake_phases");

        // Test short WAKE pulses
        // A pulse longer than a period always spans a rising edge. A shorter one starts a wake
        // only when an edge samples it.
        $display("test wake_pulses");
        wake_at_phase("pulse_110_ns_at_1_ns", 1.0, 110.0, cycles);
        wake_at_phase("pulse_110_ns_at_50_ns", 50.0, 110.0, cycles);
        wake_at_phase("pulse_110_ns_at_99_ns", 99.0, 110.0, cycles);
        wake_at_phase("pulse_20_ns_across_an_edge", 90.0, 20.0, cycles);
        check(valid === 1'b1 && cal_tap === 3'd3, "wake_pulses: expected cal_tap 3 and valid");
        wake_glitch("pulse_20_ns_between_edges", 30.0, 20.0);
        test_done("wake_pulses");

        // Test RSTN released near a rising edge
        $display("test reset_release");
        release_near_edge("release_1_ns_before", -1.0);
        release_near_edge("release_1_ps_before", -0.001);
        release_near_edge("release_at_the_edge", 0.0);
        release_near_edge("release_1_ps_after", 0.001);
        release_near_edge("release_1_ns_after", 1.0);

        // Raise RD before the sequencer has seen it low after reset, which starts nothing
        quiet();
        rstn = 1'b0;
        ticks(2);
        quiet();
        rstn = 1'b1;
        wait (dut.reset_n === 1'b1);
        #10;
        starts = wake_starts + read_starts + program_starts;
        addr = 8'h30;
        rd = 1'b1;
        ticks(4);
        check(wake_starts + read_starts + program_starts == starts && busy === 1'b0,
              "reset_release: an RD raised as reset ended was taken");
        quiet();
        rd = 1'b0;
        read_and_check("rd_after_release", 8'h30, 1'b0, 3'd7);
        test_done("reset_release");

        // Test byte programs on good links
        $display("test byte_good");
        clear_array();
        starts = full_pulses;
        program_byte("byte_0", 0, 8'hA5, 1'b0);
        check(full_pulses - starts == 4, $sformatf("byte_0: %0d pulses for 4 ones",
                                                   full_pulses - starts));
        check(repair === 5'd0, "byte_0: repair set");
        starts = full_pulses;
        program_byte("byte_0_again", 0, 8'hA5, 1'b0);
        program_byte("byte_1_zero", 1, 8'h00, 1'b0);
        program_byte("byte_27", 27, 8'h81, 1'b0);
        check(full_pulses - starts == 2, "byte_0_again: pulses on blown links or zeros");
        wake_expect("byte_good_wake", 5'd0, 1'b1, intended);
        test_done("byte_good");

        // Test a weak and a dead link in one byte
        // Byte 5 is row 2 columns 12 and 13 and row 3 columns 0 to 5.
        $display("test byte_weak_dead");
        clear_array();
        preset_diagonal();
        links[2][13] = LINK_WEAK;
        links[3][2] = LINK_DEAD;
        program_byte("byte_5", 5, 8'hFF, 1'b0);
        check(links[2][13] == LINK_BLOWN && link_pulses[2][13] == 2,
              $sformatf("byte_5: weak link took %0d pulses", link_pulses[2][13]));
        check(link_pulses[3][2] == dut.MAX_PULSES,
              $sformatf("byte_5: dead link took %0d pulses", link_pulses[3][2]));
        check(repair === 5'b1_0010 && links[3][14] == LINK_BLOWN && links[13][14] == LINK_BLOWN,
              "byte_5: column 2 not repaired to S");
        wake_expect("byte_5_wake", 5'b1_0010, 1'b1, intended);
        read_and_check("byte_5_rd_row3", 8'h30, 1'b0, 3'd3);
        check(dout === intended[42 +: 14], "byte_5_rd_row3: DOUT not the repaired row");
        test_done("byte_weak_dead");

        // Test a dead column in every data column
        $display("test dead_columns");
        for (int c = 0; c < 14; c++)
            dead_column(c);
        test_done("dead_columns");

        // Test a repair in the middle of a byte across two rows
        // Byte 17 is row 9 columns 10 to 13 and row 10 columns 0 to 3; bit 5 is row 10 column 1.
        $display("test repair_mid_byte");
        clear_array();
        preset_diagonal();
        links[10][1] = LINK_DEAD;
        program_byte("byte_17", 17, 8'hFF, 1'b0);
        check(repair === 5'b1_0001, "byte_17: column 1 not repaired");
        check(links[10][14] == LINK_BLOWN && links[12][14] == LINK_BLOWN
              && links[10][2] == LINK_BLOWN && links[10][3] == LINK_BLOWN
              && links[9][13] == LINK_BLOWN,
              "byte_17: bits around the repair not programmed in their own columns");
        wake_expect("byte_17_wake", 5'b1_0001, 1'b1, intended);
        test_done("repair_mid_byte");

        // Test a link between the thresholds in the failed column
        // Row 7 column 5 reads 1 only at the normal tap, and row 11 column 5 is dead.
        $display("test between_in_repair");
        clear_array();
        preset_diagonal();
        links[7][5] = LINK_BETWEEN;
        intended[14 * 7 + 5] = 1'b1;
        links[11][5] = LINK_DEAD;
        wake_expect("between_before", 5'd0, 1'b1, intended);
        program_byte("byte_19", 19, 8'h81, 1'b0);
        check(links[7][14] == LINK_BLOWN, "byte_19: S not programmed where the link reads 1 at the normal tap");
        wake_expect("between_after", 5'b1_0101, 1'b1, intended);
        check(trim[14 * 7 + 5] === 1'b1, "between_after: the link between the thresholds lost");
        test_done("between_in_repair");

        // Test failures once a repair is enabled
        // Row 4 column 9 is dead in a second column, then S is dead at row 13, where byte 23
        // needs column 5.
        $display("test second_column");
        links[4][9] = LINK_DEAD;
        program_byte("byte_8", 8, 8'h02, 1'b1);
        check(repair === 5'b1_0101, "byte_8: repair changed");
        expected = intended;
        expected[14 * 4 + 9] = 1'b0;
        wake_expect("byte_8_wake", 5'b1_0101, 1'b1, expected);
        links[13][14] = LINK_DEAD;
        program_byte("byte_23", 23, 8'h08, 1'b1);
        check(link_pulses[13][14] == dut.MAX_PULSES && link_pulses[13][5] == 0,
              "byte_23: the bit did not go to S");
        expected[14 * 13 + 5] = 1'b0;
        wake_expect("byte_23_wake", 5'b1_0101, 1'b1, expected);
        program_byte("byte_0_after_fail", 0, 8'h01, 1'b0);
        test_done("second_column");

        // Test a disturbed zero
        // Row 6 column 4, bit 0 of byte 11, reads 1 without having been programmed.
        $display("test disturbed_zero");
        clear_array();
        preset_diagonal();
        links[6][4] = LINK_DISTURBED;
        program_byte("byte_11", 11, 8'hFE, 1'b1);
        check(link_pulses[6][4] == 0 && repair === 5'd0, "byte_11: disturbed link pulsed or repaired");
        program_byte("byte_11_one", 11, 8'hFF, 1'b0);
        test_done("disturbed_zero");

        // Test illegal repair codes
        $display("test illegal_code");
        clear_array();
        preset_diagonal();
        preset_code(5'b1_1110, 3);
        wake_expect("code_14", 5'd0, 1'b0, intended);
        check(ref_err === 1'b0 && cal_fail === 1'b0, "code_14: a flag other than VALID moved");
        preset_code(5'b1_1111, 3);
        wake_expect("code_15", 5'd0, 1'b0, intended);
        links[8][3] = LINK_DEAD;
        program_byte("byte_14_illegal", 14, 8'h08, 1'b1);
        check(links[8][14] == LINK_UNBLOWN, "byte_14_illegal: S programmed under an illegal code");
        clear_array();
        preset_diagonal();
        preset_code(5'b1_0011, 2);
        expected = intended;
        for (int r = 0; r < 16; r++)
            expected[14 * r + 3] = 1'b0;
        wake_expect("code_3_two_copies", 5'b1_0011, 1'b1, expected);
        test_done("illegal_code");

        // Test a field left without its enables
        // Column 9's field (1001) in copies 0 and 1 cannot belong to a repair of column 6
        // (0110), while a field of 0010 can, and that repair is finished.
        $display("test partial_field");
        clear_array();
        preset_diagonal();
        preset_code(5'b0_1001, 2);
        wake_expect("field_9_wake", 5'd0, 1'b1, intended);
        links[5][6] = LINK_DEAD;
        program_byte("byte_9_field_9", 9, 8'h10, 1'b1);
        check(links[5][14] == LINK_UNBLOWN && links[16][1] == LINK_UNBLOWN,
              "byte_9_field_9: repair started over another column's field");
        clear_array();
        preset_diagonal();
        preset_code(5'b0_0010, 2);
        links[5][6] = LINK_DEAD;
        program_byte("byte_9_field_6", 9, 8'h10, 1'b0);
        wake_expect("field_6_wake", 5'b1_0110, 1'b1, intended);
        test_done("partial_field");

        // Test a dead link of S in the copy
        $display("test spare_dead");
        clear_array();
        preset_diagonal();
        links[5][7] = LINK_DEAD;
        links[5][14] = LINK_DEAD;
        program_byte("byte_9_spare_dead", 9, 8'h20, 1'b1);
        for (int c = 0; c < 15; c++)
            check(links[16][c] == LINK_UNBLOWN, "byte_9_spare_dead: code written after S failed");
        expected = intended;
        expected[14 * 5 + 7] = 1'b0;
        wake_expect("spare_dead_wake", 5'd0, 1'b1, expected);

        // Leave a 1 in S where column 7 holds 0, which the compare must find
        clear_array();
        preset_diagonal();
        links[5][7] = LINK_DEAD;
        links[2][14] = LINK_BLOWN;
        program_byte("byte_9_spare_used", 9, 8'h20, 1'b1);
        for (int c = 0; c < 15; c++)
            check(links[16][c] == LINK_UNBLOWN, "byte_9_spare_used: code written over a used S");
        test_done("spare_dead");

        // Test a code whose majority cannot be made right
        // Column 3 (0011) needs bit 0 in columns 0, 5 and 10, and two of those are dead.
        $display("test code_majority");
        clear_array();
        preset_diagonal();
        links[8][3] = LINK_DEAD;
        links[16][5] = LINK_DEAD;
        links[16][10] = LINK_DEAD;
        program_byte("byte_14_majority", 14, 8'h08, 1'b1);
        check(links[16][4] == LINK_UNBLOWN && links[16][9] == LINK_UNBLOWN
              && links[16][14] == LINK_UNBLOWN, "byte_14_majority: enables written");
        expected = intended;
        expected[14 * 8 + 3] = 1'b0;
        wake_expect("code_majority_wake", 5'd0, 1'b1, expected);
        test_done("code_majority");

        // Test a byte beyond the trim register
        $display("test byte_range");
        starts = full_pulses;
        program_byte("byte_28", 28, 8'hFF, 1'b1);
        program_byte("byte_31", 31, 8'h01, 1'b1);
        check(full_pulses == starts, "byte_range: a byte beyond 27 pulsed a link");
        test_done("byte_range");

        // Test WAKE and RD during a byte program
        $display("test byte_blocks");
        clear_array();
        preset_diagonal();
        wake_and_check("byte_blocks_before", cycles);
        starts = wake_starts + read_starts + program_starts;
        was_valid = valid;
        start_byte("byte_2_blocked", 2, 8'h3C);
        ticks(300);
        quiet();
        wake = 1'b1;
        ticks(10);
        quiet();
        wake = 1'b0;
        rd = 1'b1;
        verify = 1'b1;
        ticks(3);
        quiet();
        rd = 1'b0;
        verify = 1'b0;
        finish_byte("byte_2_blocked", 1'b0, cycles);
        quiet();
        wake = 1'b1;
        ticks(6);
        quiet();
        wake = 1'b0;
        ticks(4);
        check(wake_starts + read_starts + program_starts == starts && busy === 1'b0,
              "byte_blocks: WAKE or RD taken while PGM was high");
        check(valid === was_valid, "byte_blocks: valid changed");
        quiet();
        pgm = 1'b0;
        addr = 8'h00;
        din = 8'h00;
        wake_expect("byte_blocks_wake", 5'd0, 1'b1, intended);
        test_done("byte_blocks");

        // Test RSTN at every step of a repair
        $display("test repair_reset");
        reset_in_repair("reset_copy_pulse", AT_COPY_PULSE, 14, 1'b0);
        reset_in_repair("reset_copy_blown", AT_COPY_BLOWN, 14, 1'b0);
        reset_in_repair("reset_compare", AT_COMPARE, 0, 1'b0);
        reset_in_repair("reset_field_pulse", AT_CODE_PULSE, 6, 1'b0);
        reset_in_repair("reset_field_1", AT_CODE_BLOWN, 1, 1'b0);
        reset_in_repair("reset_field_6", AT_CODE_BLOWN, 6, 1'b0);
        reset_in_repair("reset_field_11", AT_CODE_BLOWN, 11, 1'b0);
        reset_in_repair("reset_enable_4", AT_CODE_BLOWN, 4, 1'b0);
        reset_in_repair("reset_enable_pulse", AT_CODE_PULSE, 9, 1'b0);
        reset_in_repair("reset_enable_9", AT_CODE_BLOWN, 9, 1'b1);
        reset_in_repair("reset_enable_14", AT_CODE_BLOWN, 14, 1'b1);
        test_done("repair_reset");

        // Test the read timing over every read so far
        $display("test read_timing");
        ticks(4);
        check(reads_timed > 100, $sformatf("read_timing: only %0d reads timed", reads_timed));
        check(captures_quiet > 100,
              $sformatf("read_timing: only %0d captures quiet", captures_quiet));
        check(captures_checked > 100,
              $sformatf("read_timing: only %0d captures checked", captures_checked));
        check(windows_checked > 400,
              $sformatf("read_timing: only %0d program windows checked", windows_checked));
        $display("  read_timing: %0d reads timed, %0d captures quiet, %0d captures checked",
                 reads_timed, captures_quiet, captures_checked);
        test_done("read_timing");

        report();
        $finish;
    end

endmodule
