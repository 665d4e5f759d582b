`timescale 1ns/10ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic clk         = 1'b0;
    logic counter_clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;
    always @(clk) counter_clk <= #3.1 clk;

    logic       rst_n = 1'b1;
    logic       trigger, reached, rf_en;
    logic [2:0] code;
    logic       search, locked, clear;

    power_control dut (
        .clk(counter_clk),
        .rst_n(rst_n),
        .trigger(trigger),
        .reached(reached),
        .rf_en(rf_en),
        .code(code),
        .search(search),
        .locked(locked),
        .clear(clear)
    );

    // UNKNOWN OUTPUTS
    // Sampled 0.1 ns after every edge of clk and of the counter clock, and after every output
    // change, from the first fall of rst_n on.
    int  samples = 0;
    int  unknown_outputs = 0;
    bit  armed = 1'b0;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(code))   report("code", where);
        if ($isunknown(search)) report("search", where);
        if ($isunknown(locked)) report("locked", where);
        if ($isunknown(clear))  report("clear", where);
    endtask

    task automatic report(input string name, input string where);
        unknown_outputs++;
        if (unknown_outputs <= 20) $display("UNKNOWN %s at %0.2f ns, %s", name, $realtime, where);
    endtask

    always @(clk or counter_clk or code or search or locked or clear) begin
        #0.1;
        if (armed) sample("running");
    end

    // A comparator that reports reached from code 3 up while a search runs.
    task automatic drive_reached(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #0.45 reached = (code >= 3'd3);
        end
    endtask

    // STIMULUS
    // Every input but clk and rst_n is unknown or floating in reset. After it, rf_en is known, trigger
    // is known only while rf_en is synchronised, and reached only while a search runs.
    initial begin
        trigger = 1'bx;
        reached = 1'bx;
        rf_en   = 1'bx;

        #1 rst_n = 1'b0;
        #0.1 armed = 1'b1;
        sample("reset asserted");
        #29  {trigger, reached, rf_en} = 3'bzzz;
        #30  {trigger, reached, rf_en} = 3'bxzx;
        #20  {trigger, reached, rf_en} = 3'bzxz;

        // out of reset with the loop disabled
        @(negedge clk);
        rf_en = 1'b0;
        rst_n = 1'b1;
        repeat (4) @(negedge clk) {trigger, reached} = {$urandom % 2 ? 1'bx : 1'bz, 1'bz};

        // enable, then a search
        rf_en = 1'b1;
        @(negedge clk) trigger = 1'b0;
        repeat (3) @(negedge clk);
        trigger = 1'b1;
        fork
            drive_reached(10);
            begin
                @(negedge clk) trigger = 1'b0;
            end
        join

        // locked, comparator ignored
        repeat (4) @(negedge clk) reached = $urandom % 2 ? 1'bx : 1'bz;

        // disable, then unknown trigger once rf_en is no longer synchronised
        rf_en = 1'b0;
        repeat (3) @(negedge clk);
        repeat (4) @(negedge clk) trigger = $urandom % 2 ? 1'bx : 1'bz;

        // reset again from a search, with every input unknown while it is held
        rf_en = 1'b1;
        trigger = 1'b0;
        repeat (3) @(negedge clk);
        trigger = 1'b1;
        reached = 1'b0;
        @(negedge clk) trigger = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b0;
        {trigger, reached, rf_en} = 3'bxxz;
        repeat (3) @(negedge clk);
        {trigger, reached, rf_en} = 3'bzzx;
        repeat (2) @(negedge clk);
        rf_en = 1'b1;
        trigger = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        reached = 1'bx;
        repeat (4) @(negedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
