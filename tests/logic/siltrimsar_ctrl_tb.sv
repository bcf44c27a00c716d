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

    logic clk, rst_n, tcp, tcn;
    logic ring = 1'b0;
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
    int hold, count, word, flag, end_dacp, end_dacn;
    int stage_of[MAX_STAGES], tcp_of[MAX_STAGES], tcn_of[MAX_STAGES];
    int sel_of[MAX_STAGES], dacp_of[MAX_STAGES], dacn_of[MAX_STAGES];
    int fed, edges;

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
    assign #(ENABLE_DELAY_NS) enable_ring = en;
    assign ck_int = ring & enable_ring;

    always @(posedge enable_ring) begin
        ring = 1'b0;
        while (enable_ring === 1'b1) #(period_ns / 2.0) ring = ~ring;
        ring = 1'b0;
    end

    // Reset the time comparators after each decision
    always @(posedge ck_int) begin
        edges++;
        #(period_ns / 8.0);
        tcp = 1'b0;
        tcn = 1'b0;
    end

    // Give the outcome of the comparison in progress
    always @(negedge ck_int) begin
        if (en === 1'b1 && rst_n === 1'b1) begin
            if (fed >= count) begin
                compare("comparisons", fed + 1, count);
            end else begin
                compare($sformatf("sel in stage %0d", stage_of[fed]), sel, sel_of[fed]);
                compare($sformatf("dacp in stage %0d", stage_of[fed]), dacp, dacp_of[fed]);
                compare($sformatf("dacn in stage %0d", stage_of[fed]), dacn, dacn_of[fed]);
                compare($sformatf("drdy in stage %0d", stage_of[fed]), drdy, 0);
                compare($sformatf("smp in stage %0d", stage_of[fed]), smp, 0);
                tcp = tcp_of[fed][0];
                tcn = tcn_of[fed][0];
            end
            fed++;
        end
    end

    // Read one case
    int vectors, total;

    task automatic read_case();
        int items;
        items = $fscanf(vectors, " case %s %s %f %d %d %d %d %d %d",
                        name, kind, period_ns, hold, count, word, flag, end_dacp, end_dacn);
        if (items != 9) $fatal(1, "vector file: case header %0d unreadable (%0d items)", conversions + 1, items);
        if (kind != "normal" && kind != "stop" && kind != "reset_high" && kind != "reset_low" && kind != "reset_mid")
            $fatal(1, "vector file: case %s has an unknown kind %s", name, kind);
        if (count < 1 || count > MAX_STAGES || period_ns < 4.0)
            $fatal(1, "vector file: case %s has %0d comparisons at %0.3f ns", name, count, period_ns);
        for (int i = 0; i < count; i++) begin
            items = $fscanf(vectors, " %d %d %d %d %d %d",
                            stage_of[i], tcp_of[i], tcn_of[i], sel_of[i], dacp_of[i], dacn_of[i]);
            if (items != 6) $fatal(1, "vector file: case %s, comparison %0d unreadable", name, i + 1);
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
        edges = 0;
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

        if (kind == "normal" || kind == "reset_high" || kind == "reset_low") begin
            wait_until(start + HIGH_NS + RESULT_NS);
            compare("comparisons", fed, count);
            compare("en after the conversion", en, 0);
            compare("drdy after the conversion", drdy, 1);
            compare("dout", dout, word);
            compare("tflag", tflag, flag);
            compare("dacp after the conversion", dacp, end_dacp);
            compare("dacn after the conversion", dacn, end_dacn);
            result_valid = 1;
            result_known = 1;
            result_word = word;
            result_flag = flag;
            result_name = name;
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
            if (edges >= 1 && edges <= count) begin
                compare("dacp before the CLK rise", dacp, dacp_of[edges - 1]);
                compare("dacn before the CLK rise", dacn, dacn_of[edges - 1]);
            end else begin
                compare("ring edges before the CLK rise", edges, count);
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

        // count the ring edges of a stopped conversion
        if (kind == "stop") begin
            wait_until(start + CLK_PERIOD_NS + 50.0);
            compare("ring edges", edges, hold);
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
        count = 0;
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
                $display("case %0d %s: stopped by CLK after %0d ring edges of %0.3f ns", n + 1, name, edges, period_ns);
            else if (kind == "reset_mid")
                $display("case %0d %s: reset after %0d comparisons", n + 1, name, hold);
            else
                $display("case %0d %s: word %0d, tflag %0d, %0d comparisons, ring %0.3f ns",
                         n + 1, name, word, flag, count, period_ns);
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
