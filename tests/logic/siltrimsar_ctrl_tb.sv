// SILTRIMSAR control testbench
`timescale 1ns / 1ps

module siltrimsar_ctrl_tb;

    localparam real CLK_PERIOD_NS = 1000.0;
    localparam real HIGH_NS = 250.0;
    localparam real FIRST_RISE_NS = 100.0;
    // Results are read 710 ns after the sample edge, so that the reset taken
    // after a finished conversion still falls before the CLK rise.
    localparam real RESULT_NS = 710.0;
    localparam real LATE_RESET_NS = 720.0;
    // The ring starts and stops one gate delay after en, as its enable stage does.
    localparam real ENABLE_DELAY_NS = 1.0;
    localparam real SETTLE_NS = 0.001;
    localparam int MAX_STAGES = 10;
    localparam int OUTPUT_BITS = 34;

    // ring timing in stage delays from ckc, fourteen to the period
    localparam real RING_STAGES = 14.0;
    localparam real RISE_STAGES = 6.0;
    localparam real FALL_STAGES = 8.0;
    localparam real DAC_SETTLE_STAGES = 2.0;
    // The strobe falls seven stage delays after it rises.
    localparam real STROBE_HIGH_STAGES = 7.0;

    // expected conversions, two when a late digit may be taken or missed
    localparam int SETS = 2;
    localparam int DECIDED = 0;
    localparam int MISSED = 1;

    logic clk, rst_n, tcp, tcn;
    logic pulse = 1'b0;
    wire ck_int, smp, en, drdy, tflag, enable_ring;
    wire [1:0] sel;
    wire [8:0] dacp, dacn;
    wire [9:0] dout;

    siltrimsar_ctrl dut (
        .clk(clk), .rst_n(rst_n), .ck_int(ck_int), .tcp(tcp), .tcn(tcn),
        .smp(smp), .en(en), .sel(sel), .dacp(dacp), .dacn(dacn),
        .dout(dout), .drdy(drdy), .tflag(tflag)
    );

    // current case
    string name = "power_up";
    string kind = "normal";
    real period_ns = 25.0;
    real level;
    int hold, sets, late_ps;
    int count_of[SETS], word_of[SETS], flag_of[SETS], end_dacp_of[SETS], end_dacn_of[SETS];
    int stage_of[SETS][MAX_STAGES], tcp_of[SETS][MAX_STAGES], tcn_of[SETS][MAX_STAGES];
    int sel_of[SETS][MAX_STAGES], dacp_of[SETS][MAX_STAGES], dacn_of[SETS][MAX_STAGES];
    int fed, pulses, falls;
    real strobe_stages = 3.0;
    real ring_start;
    int ring_period;

    // expected conversions that the outputs still match
    bit [SETS-1:0] alive;
    bit matched;
    int chosen;

    // result held on the outputs
    bit result_valid = 0;
    bit result_known = 0;
    int result_word, result_flag;
    string result_name = "power_up";

    // tallies
    int checks = 0;
    int failures = 0;
    int reset_checks = 0;
    int unknown_outputs = 0;
    int conversions = 0;
    bit unknown_seen[OUTPUT_BITS];

    function automatic string bit_name(int i);
        if (i == 33) return "smp";
        if (i == 32) return "en";
        if (i >= 30) return $sformatf("sel[%0d]", i - 30);
        if (i >= 21) return $sformatf("dacp[%0d]", i - 21);
        if (i >= 12) return $sformatf("dacn[%0d]", i - 12);
        if (i >= 2) return $sformatf("dout[%0d]", i - 2);
        if (i == 1) return "drdy";
        return "tflag";
    endfunction

    task automatic compare(string what, logic [31:0] received, logic [31:0] expected);
        checks++;
        if (received !== expected) begin
            failures++;
            $display("FAIL %s: %s expected %0d, received %0d at %0.3f ns", name, what, expected, received, $realtime);
        end
    endtask

    task automatic wait_until(real when);
        if (when < $realtime) $fatal(1, "schedule runs backwards at %0.3f ns", $realtime);
        #(when - $realtime);
    endtask

    function automatic real stage_ns();
        return period_ns / RING_STAGES;
    endfunction

    // Time of a ring event, in stage delays into one of its periods
    function automatic real ring_time(int period_index, real stages);
        return ring_start + (period_index * RING_STAGES + stages) * stage_ns();
    endfunction

    // Keep the expected conversions that the outputs still match
    // When none matches, the sets stay as they were, so the checks that follow
    // report the mismatch against the first of them.
    function automatic bit state_fits(int set, int index);
        logic [31:0] expected_sel, expected_dacp, expected_dacn;
        if (index >= count_of[set]) return 0;
        expected_sel = sel_of[set][index];
        expected_dacp = dacp_of[set][index];
        expected_dacn = dacn_of[set][index];
        return sel === expected_sel[1:0] && dacp === expected_dacp[8:0] && dacn === expected_dacn[8:0];
    endfunction

    function automatic bit result_fits(int set);
        logic [31:0] expected_word, expected_flag, expected_dacp, expected_dacn;
        expected_word = word_of[set];
        expected_flag = flag_of[set];
        expected_dacp = end_dacp_of[set];
        expected_dacn = end_dacn_of[set];
        return fed == count_of[set] && dout === expected_word[9:0] && tflag === expected_flag[0]
               && dacp === expected_dacp[8:0] && dacn === expected_dacn[8:0];
    endfunction

    task automatic narrow(bit [SETS-1:0] keep);
        matched = keep != 0;
        if (matched) alive = keep;
        chosen = alive[DECIDED] ? DECIDED : MISSED;
    endtask

    task automatic narrow_by_state(int index);
        bit [SETS-1:0] keep;
        for (int set = 0; set < SETS; set++) keep[set] = alive[set] && state_fits(set, index);
        narrow(keep);
    endtask

    task automatic narrow_by_result();
        bit [SETS-1:0] keep;
        for (int set = 0; set < SETS; set++) keep[set] = alive[set] && result_fits(set);
        narrow(keep);
    endtask

    function automatic string late_timing();
        if (late_ps < 0) return $sformatf("given %0d ps before the rise", -late_ps);
        if (late_ps == 0) return "given at the rise";
        return $sformatf("given %0d ps after the rise", late_ps);
    endfunction

    // Check that a word lies within reach of the input
    task automatic check_error(string what, int received, real bound);
        real error;
        error = received - 512 - level;
        checks++;
        if (error > bound || error < -bound) begin
            failures++;
            $display("FAIL %s: %s %0d is %0.3f LSB from the input %0.3f LSB at %0.3f ns",
                     name, what, received, error, level, $realtime);
        end
    endtask

    // Check outputs under reset
    task automatic check_reset(string where);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {smp, en, sel, dacp, dacn, dout, drdy, tflag};
        reset_checks++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if ($isunknown(outputs[i]) && !unknown_seen[i]) begin
                unknown_seen[i] = 1;
                unknown_outputs++;
                $display("UNKNOWN %s: %s is %b under %s at %0.3f ns", name, bit_name(i), outputs[i], where, $realtime);
            end
        end
        compare({"en under ", where}, en, 0);
        compare({"drdy under ", where}, drdy, 0);
        compare({"dacp under ", where}, dacp, 0);
        compare({"dacn under ", where}, dacn, 0);
        compare({"smp under ", where}, smp, clk);
    endtask

    // Run the ring while en is high
    // A period starts at ckc, and ck_int is a pulse from its sixth to its
    // eighth stage delay. Edges are scheduled from the ring's start, so a
    // late time comparator can be placed on the rise to the picosecond.
    assign #(ENABLE_DELAY_NS) enable_ring = en;
    assign ck_int = pulse & enable_ring;

    always @(posedge enable_ring) begin
        pulse = 1'b0;
        ring_start = $realtime;
        ring_period = 0;
        while (enable_ring === 1'b1) begin
            wait_until(ring_time(ring_period, RISE_STAGES));
            pulse = 1'b1;
            wait_until(ring_time(ring_period, FALL_STAGES));
            pulse = 1'b0;
            wait_until(ring_time(ring_period + 1, 0.0));
            ring_period++;
        end
    end

    always @(posedge ck_int) pulses++;

    // Return the time comparators to 0 when the strobe falls
    always @(negedge ck_int) begin
        falls++;
        #((strobe_stages + STROBE_HIGH_STAGES - FALL_STAGES) * stage_ns());
        tcp = 1'b0;
        tcn = 1'b0;
    end

    // Give a comparison's outcome at its strobe, or late about the rise of ck_int
    task automatic give(int index);
        int stage;
        stage = stage_of[chosen][index];
        strobe_stages = stage >= 8 ? 4.0 : (stage >= 5 ? 3.5 : 3.0);
        if (kind == "late" && index == hold)
            wait_until(ring_time(ring_period + 1, RISE_STAGES) + late_ps * 0.001);
        else
            wait_until(ring_time(ring_period + 1, strobe_stages));
        tcp = tcp_of[chosen][index][0];
        tcn = tcn_of[chosen][index][0];
    endtask

    // Check the state once it has settled after each fall, then go on
    always @(negedge ck_int) begin
        #(DAC_SETTLE_STAGES * stage_ns());
        if (en === 1'b1 && rst_n === 1'b1) begin
            narrow_by_state(fed);
            if (fed >= count_of[chosen]) begin
                compare("comparisons", fed + 1, count_of[chosen]);
                fed++;
            end else begin
                compare($sformatf("sel in stage %0d", stage_of[chosen][fed]), sel, sel_of[chosen][fed]);
                compare($sformatf("dacp in stage %0d", stage_of[chosen][fed]), dacp, dacp_of[chosen][fed]);
                compare($sformatf("dacn in stage %0d", stage_of[chosen][fed]), dacn, dacn_of[chosen][fed]);
                compare($sformatf("drdy in stage %0d", stage_of[chosen][fed]), drdy, 0);
                compare($sformatf("smp in stage %0d", stage_of[chosen][fed]), smp, 0);
                fed++;
                give(fed - 1);
            end
        end
    end

    // Read one case
    int vectors, total;

    task automatic read_rows(int set);
        int items, stage, up, down, select, plus, minus;
        if (count_of[set] < 1 || count_of[set] > MAX_STAGES)
            $fatal(1, "vector file: case %s has %0d comparisons", name, count_of[set]);
        for (int i = 0; i < count_of[set]; i++) begin
            items = $fscanf(vectors, " %d %d %d %d %d %d", stage, up, down, select, plus, minus);
            if (items != 6) $fatal(1, "vector file: case %s, comparison %0d unreadable", name, i + 1);
            stage_of[set][i] = stage;
            tcp_of[set][i] = up;
            tcn_of[set][i] = down;
            sel_of[set][i] = select;
            dacp_of[set][i] = plus;
            dacn_of[set][i] = minus;
        end
    endtask

    task automatic read_case();
        int items;
        items = $fscanf(vectors, " case %s %s %f %d %d %d %d %d %d", name, kind, period_ns, hold,
                        count_of[DECIDED], word_of[DECIDED], flag_of[DECIDED], end_dacp_of[DECIDED],
                        end_dacn_of[DECIDED]);
        if (items != 9) $fatal(1, "vector file: case header %0d unreadable (%0d items)", conversions + 1, items);
        if (kind != "normal" && kind != "stop" && kind != "reset_high" && kind != "reset_low"
            && kind != "reset_mid" && kind != "late")
            $fatal(1, "vector file: case %s has an unknown kind %s", name, kind);
        if (period_ns < 4.0) $fatal(1, "vector file: case %s has a ring period of %0.3f ns", name, period_ns);
        read_rows(DECIDED);
        sets = 1;

        // read the conversion in which the register misses the late digit
        if (kind == "late") begin
            items = $fscanf(vectors, " late %d %f %d %d %d %d %d", late_ps, level, count_of[MISSED],
                            word_of[MISSED], flag_of[MISSED], end_dacp_of[MISSED], end_dacn_of[MISSED]);
            if (items != 7) $fatal(1, "vector file: case %s, late line unreadable (%0d items)", name, items);
            if (hold < 0 || hold >= count_of[DECIDED] || late_ps * 0.001 >= stage_ns()
                || -late_ps * 0.001 >= stage_ns())
                $fatal(1, "vector file: case %s has a late digit at comparison %0d, %0d ps", name, hold, late_ps);
            read_rows(MISSED);
            sets = 2;
        end
    endtask

    // Check that acquisition holds the previous result
    task automatic check_acquisition();
        compare("smp in acquisition", smp, 1);
        compare("en in acquisition", en, 0);
        compare("dacp in acquisition", dacp, 0);
        compare("dacn in acquisition", dacn, 0);
        compare("drdy in acquisition", drdy, result_valid);
        if (result_known) begin
            compare({"dout in acquisition, word of ", result_name}, dout, result_word);
            compare({"tflag in acquisition, flag of ", result_name}, tflag, result_flag);
        end
    endtask

    // Run one CLK period from its rising edge
    task automatic run_case(real start);
        // release a reset held through the CLK rise
        if (rst_n === 1'b0) begin
            wait_until(start + 100.0);
            check_reset("reset held in acquisition");
            rst_n = 1'b1;
        end

        if (kind == "reset_high") begin
            wait_until(start + 120.0);
            rst_n = 1'b0;
            #(SETTLE_NS);
            check_reset("reset asserted with CLK high");
            result_valid = 0;
            result_known = 0;
            wait_until(start + 200.0);
            rst_n = 1'b1;
        end

        wait_until(start + HIGH_NS - 1.0);
        check_acquisition();

        // sample on the falling edge
        fed = 0;
        pulses = 0;
        falls = 0;
        alive[DECIDED] = 1;
        alive[MISSED] = sets == 2;
        chosen = DECIDED;
        strobe_stages = 3.0;
        tcp = 1'b0;
        tcn = 1'b0;
        wait_until(start + HIGH_NS);
        clk = 1'b0;
        #(SETTLE_NS);
        compare("drdy at the sample edge", drdy, 0);
        compare("smp at the sample edge", smp, 0);
        compare("en at the sample edge", en, 1);
        result_valid = 0;

        if (kind == "reset_mid") begin
            wait_until(start + HIGH_NS + ENABLE_DELAY_NS + hold * period_ns + period_ns / 4.0);
            compare("comparisons before the reset", fed, hold);
            rst_n = 1'b0;
            #(SETTLE_NS);
            check_reset("reset asserted in a conversion");
            result_known = 0;
        end

        if (kind == "normal" || kind == "reset_high" || kind == "reset_low" || kind == "late") begin
            wait_until(start + HIGH_NS + RESULT_NS);
            narrow_by_result();
            compare("comparisons", fed, count_of[chosen]);
            compare("en after the conversion", en, 0);
            compare("drdy after the conversion", drdy, 1);
            compare("dout", dout, word_of[chosen]);
            compare("tflag", tflag, flag_of[chosen]);
            compare("dacp after the conversion", dacp, end_dacp_of[chosen]);
            compare("dacn after the conversion", dacn, end_dacn_of[chosen]);
            result_valid = 1;
            result_known = 1;
            result_word = word_of[chosen];
            result_flag = flag_of[chosen];
            result_name = name;
        end

        // Check that a late digit went to every flop alike, within reach
        if (kind == "late") begin
            check_error("word", dout, 1.0);
            $display("late %s: input %0.3f LSB, word %0d (%0.3f LSB) with the digit, %0d (%0.3f LSB) without",
                     name, level, word_of[DECIDED], word_of[DECIDED] - 512 - level,
                     word_of[MISSED], word_of[MISSED] - 512 - level);
            if (!matched)
                $display("late %s: the outputs match neither conversion", name);
            else if (chosen == DECIDED)
                $display("late %s: the digit register took the digit of stage %0d, %s", name,
                         stage_of[DECIDED][hold], late_timing());
            else
                $display("late %s: the digit register missed the digit of stage %0d, %s", name,
                         stage_of[DECIDED][hold], late_timing());
        end

        if (kind == "reset_low") begin
            wait_until(start + HIGH_NS + LATE_RESET_NS);
            rst_n = 1'b0;
            #(SETTLE_NS);
            check_reset("reset asserted with CLK low after a conversion");
            result_valid = 0;
            result_known = 0;
        end

        // check a conversion still running when CLK rises
        if (kind == "stop") begin
            wait_until(start + CLK_PERIOD_NS - 1.0);
            compare("en before the CLK rise", en, 1);
            compare("drdy before the CLK rise", drdy, 0);
            if (falls >= 1 && falls <= count_of[DECIDED]) begin
                compare("dacp before the CLK rise", dacp, dacp_of[DECIDED][falls - 1]);
                compare("dacn before the CLK rise", dacn, dacn_of[DECIDED][falls - 1]);
            end else begin
                compare("ck_int falls before the CLK rise", falls, count_of[DECIDED]);
            end
        end

        wait_until(start + CLK_PERIOD_NS);
        clk = 1'b1;
        #(SETTLE_NS);
        compare("en at the CLK rise", en, 0);
        compare("dacp at the CLK rise", dacp, 0);
        compare("dacn at the CLK rise", dacn, 0);
        compare("smp at the CLK rise", smp, 1);
        compare("drdy at the CLK rise", drdy, result_valid);
        if (result_known) begin
            compare("dout at the CLK rise", dout, result_word);
            compare("tflag at the CLK rise", tflag, result_flag);
        end
        if (rst_n === 1'b0) check_reset("reset held through the CLK rise");

        // count the ck_int pulses of a stopped conversion
        if (kind == "stop") begin
            wait_until(start + CLK_PERIOD_NS + 50.0);
            compare("ck_int pulses", pulses, hold);
        end
        conversions++;
    endtask

    initial begin
        string path;
        real start;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(vectors, " cases %d", total) != 1 || total < 1) $fatal(1, "vector file: no case count");
        $display("bench: %0d conversions from %s", total, path);

        // assert reset at power-up with CLK low, then raise CLK
        clk = 1'b0;
        rst_n = 1'b1;
        tcp = 1'b0;
        tcn = 1'b0;
        count_of[DECIDED] = 0;
        sets = 1;
        #10.0;
        rst_n = 1'b0;
        #(SETTLE_NS);
        check_reset("power-up reset with CLK low");
        wait_until(FIRST_RISE_NS);
        clk = 1'b1;
        #(SETTLE_NS);
        check_reset("power-up reset with CLK high");

        for (int n = 0; n < total; n++) begin
            start = FIRST_RISE_NS + n * CLK_PERIOD_NS;
            read_case();
            run_case(start);
            if (kind == "stop")
                $display("case %0d %s: stopped by CLK after %0d ck_int pulses of a %0.3f ns ring", n + 1, name,
                         pulses, period_ns);
            else if (kind == "reset_mid")
                $display("case %0d %s: reset after %0d comparisons", n + 1, name, hold);
            else
                $display("case %0d %s: word %0d, tflag %0d, %0d comparisons, ring %0.3f ns",
                         n + 1, name, word_of[chosen], flag_of[chosen], count_of[chosen], period_ns);
        end

        // check the last acquisition
        name = "end";
        wait_until(FIRST_RISE_NS + total * CLK_PERIOD_NS + HIGH_NS - 1.0);
        check_acquisition();

        $display("summary conversions %0d", conversions);
        $display("summary checks %0d", checks);
        $display("summary reset_checks %0d", reset_checks);
        $display("summary failures %0d", failures);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
