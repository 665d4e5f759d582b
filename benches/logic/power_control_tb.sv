`timescale 1ns/10ps

module power_control_tb;

    localparam real PERIOD      = 20.0;
    localparam real LATCH_DELAY = 0.45;   // strobe to reached valid
    localparam real SETTLE_TIME = 12.8;   // code edge to a settled port, slowest corner
    localparam int  LOCK_CLOCKS = 9;

    // CLOCKS
    // clk strobes the comparator. The counter runs on clk delayed by the six delay buffers.
    logic clk         = 1'b0;
    logic counter_clk = 1'b0;
    real  counter_delay = 2.3;

    always #(PERIOD / 2) clk = ~clk;
    always @(clk) counter_clk <= #(counter_delay) clk;

    // DUT
    logic       rst_n   = 1'b1;
    logic       trigger = 1'b0;
    logic       reached = 1'b0;
    logic       rf_en   = 1'b0;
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

    // PLANT
    // Port power rises with the code and with the supply. The comparator strobes on the rising
    // edge of clk and judges the code that has been on the array for SETTLE_TIME.
    real        supply      = 2.3;    // vstore (V)
    real        base_dbm    = 11.0;   // code 0 at 2.3 V
    real        step_db     = 0.4;
    real        target_dbm  = 11.65;
    logic [2:0] settled_code = 3'd0;
    realtime    code_changed = 0.0;

    function automatic real port_dbm(input int value);
        return base_dbm + step_db * value + 20.0 * $log10(supply / 2.3);
    endfunction

    function automatic int first_code();
        for (int value = 0; value < 8; value++)
            if (port_dbm(value) >= target_dbm) return value;
        return 7;
    endfunction

    always @(code) begin
        code_changed = $realtime;
        settled_code <= #(SETTLE_TIME) code;
    end

    always @(posedge clk) begin
        if (search === 1'b1 && clear !== 1'b1)
            check($realtime - code_changed >= SETTLE_TIME, "code judged before it settled");
        reached <= #(LATCH_DELAY) (port_dbm(settled_code) >= target_dbm);
    end

    // CHECKS
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // REFERENCE MODEL
    // Predicts every output from the pins. It is compared 50 ps after each counter edge, each input
    // change and each output change.
    logic [1:0] model_enable;   // rf_en after two counter edges
    logic       model_armed;    // trigger was low at the last counter edge
    logic [2:0] model_code;
    logic       model_search, model_locked;
    logic       model_capture;
    bit         model_valid = 1'b0;

    assign model_capture = model_enable[1] && trigger && model_armed;

    always @(posedge counter_clk or negedge rst_n) begin
        if (!rst_n) begin
            model_enable <= 2'b00;
            model_armed  <= 1'b1;
            model_code   <= 3'd0;
            model_search <= 1'b0;
            model_locked <= 1'b0;
        end else begin
            model_enable <= {model_enable[0], rf_en};
            model_armed  <= !(model_enable[1] && trigger);
            if (!model_enable[1]) begin
                model_code   <= 3'd0;
                model_search <= 1'b0;
                model_locked <= 1'b0;
            end else if (model_capture) begin
                model_code   <= 3'd0;
                model_search <= 1'b1;
                model_locked <= 1'b0;
            end else if (model_search && (reached || model_code == 3'd7)) begin
                model_search <= 1'b0;
                model_locked <= 1'b1;
            end else if (model_search) begin
                model_code <= model_code + 3'd1;
            end
        end
    end

    always @(posedge counter_clk or trigger or rst_n or rf_en or code or locked or clear or search) begin
        #0.05;
        if (model_valid) begin
            check(code === ((model_enable[1] && !model_capture) ? model_code : 3'd0),
                  $sformatf("code %0d against the model's %0d", code, model_code));
            check(locked === (model_enable[1] && model_locked && !model_capture),
                  $sformatf("locked %b against the model", locked));
            check(clear === model_capture, $sformatf("clear %b against the model", clear));
            check(search === (model_enable[1] && model_search),
                  $sformatf("search %b against the model", search));
        end
    end

    // COVERAGE
    int clear_rises = 0;
    int lock_codes[8];
    int restarts = 0, relocks = 0, held = 0, single = 0, early_captures = 0, early_pulses = 0;
    int enable_drops = 0, resets = 0;

    always @(posedge clear) clear_rises++;

    // STIMULUS
    integer seed = 7;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // A target somewhere from below code 0 to above code 7, sometimes exactly on a code's power.
    task automatic new_plant();
        supply   = uniform(2.0, 2.6);
        base_dbm = uniform(10.6, 11.6);
        step_db  = uniform(0.05, 0.75);
        if (pick(0, 9) == 0)
            target_dbm = port_dbm(pick(0, 7));
        else
            target_dbm = uniform(port_dbm(0) - 0.3, port_dbm(7) + 0.3);
    endtask

    task automatic unreachable_plant();
        new_plant();
        target_dbm = port_dbm(7) + uniform(0.01, 1.0);
    endtask

    // Async pins move 7 ns after a strobe, clear of every counter edge and trigger edge.
    task automatic async_slot();
        @(posedge clk);
        #7;
    endtask

    task automatic idle_checks(input int clocks, input string what);
        repeat (clocks) begin
            @(posedge counter_clk);
            #0.1;
            check(code === 3'd0 && locked === 1'b0 && clear === 1'b0 && search === 1'b0, what);
        end
    endtask

    // Launches a trigger on a falling edge of clk and follows the search to its lock, then holds
    // for hold_clocks counter edges while the supply droops.
    task automatic run_search(input int width, input int hold_clocks);
        int      expected;
        int      rises;
        int      step;
        realtime launched;
        logic [2:0] previous;

        expected = first_code();
        rises    = clear_rises;
        if (locked === 1'b1 && code !== 3'd0) relocks++;
        if (search === 1'b1) restarts++;
        if (width == 1) single++;
        if (width > 1) held++;

        @(negedge clk);
        trigger <= 1'b1;
        launched = $realtime;
        fork
            begin
                repeat (width) @(negedge clk);
                trigger <= 1'b0;
            end
        join_none

        #0.1;
        check(code === 3'd0 && clear === 1'b1 && locked === 1'b0,
              "code, clear and locked at the trigger's rise");
        @(posedge clk);
        #(counter_delay - 0.1);
        check(clear === 1'b1 && code === 3'd0 && locked === 1'b0, "clear held up to the capture edge");
        @(posedge counter_clk);
        #0.1;
        check(clear === 1'b0 && search === 1'b1 && code === 3'd0 && locked === 1'b0,
              "capture edge starts the search at code 0");

        previous = 3'd0;
        step = 0;
        while (locked !== 1'b1 && step < LOCK_CLOCKS + 2) begin
            @(posedge counter_clk);
            #0.1;
            step++;
            if (locked !== 1'b1)
                check(code === previous + 3'd1 && search === 1'b1,
                      $sformatf("search steps by one code, %0d after %0d", code, previous));
            previous = code;
        end

        check(locked === 1'b1 && $realtime - 0.1 - launched <= LOCK_CLOCKS * PERIOD,
              $sformatf("lock within %0d clocks of the launch", LOCK_CLOCKS));
        check(code === expected, $sformatf("locked code %0d, first code at the target %0d", code, expected));
        if (locked === 1'b1) lock_codes[code]++;

        repeat (hold_clocks) begin
            @(posedge counter_clk);
            #0.1;
            check(locked === 1'b1 && code === expected && clear === 1'b0 && search === 1'b0,
                  "code held while locked");
            supply = (supply > 2.02) ? supply - 0.02 : supply;
        end

        wait (trigger === 1'b0);
        check(clear_rises - rises == 1, $sformatf("%0d searches for one trigger", clear_rises - rises));
    endtask

    // A one-period trigger launched on a falling edge, then the given number of counter edges.
    task automatic trigger_then_wait(input int after_edges);
        @(negedge clk);
        trigger <= 1'b1;
        @(negedge clk);
        trigger <= 1'b0;
        repeat (after_edges) @(posedge counter_clk);
    endtask

    // A search that is restarted by a second trigger after the given number of counter edges.
    task automatic restarted_search(input int after_edges);
        unreachable_plant();
        trigger_then_wait(after_edges);
        #0.1;
        check(search === 1'b1 && code === after_edges[2:0], "search under way before the restart");
        new_plant();
        run_search(pick(1, 3), pick(1, 4));
    endtask

    // rf_en falls after the given number of counter edges from a trigger; a trigger while rf_en is
    // low is ignored.
    task automatic enable_drop(input int after_edges, input bit after_lock);
        if (after_lock) begin
            new_plant();
            run_search(1, 1);
        end else begin
            unreachable_plant();
            trigger_then_wait(after_edges);
        end
        enable_drops++;

        async_slot();
        rf_en <= 1'b0;
        repeat (2) @(posedge counter_clk);
        #0.1;
        check(code === 3'd0 && locked === 1'b0 && search === 1'b0, "loop idle two edges after rf_en falls");

        @(negedge clk);
        trigger <= 1'b1;
        #0.1;
        check(clear === 1'b0 && code === 3'd0, "trigger ignored while rf_en is low");
        repeat (2) @(negedge clk);
        trigger <= 1'b0;
        idle_checks(4, "idle while rf_en is low");

        async_slot();
        rf_en <= 1'b1;
        repeat (3) @(posedge counter_clk);
    endtask

    // rst_n falls during a search and clears the outputs at once.
    task automatic reset_during_search(input int after_edges);
        unreachable_plant();
        trigger_then_wait(after_edges);
        resets++;

        async_slot();
        rst_n <= 1'b0;
        #0.1;
        check(code === 3'd0 && locked === 1'b0 && clear === 1'b0 && search === 1'b0,
              "reset clears the outputs at once");
        idle_checks(2, "idle in reset");
        async_slot();
        rst_n <= 1'b1;
        idle_checks(2, "idle until rf_en is synchronised");
        repeat (1) @(posedge counter_clk);
    endtask

    // A trigger that rises with rst_n or rf_en (or a clock before) and is still high once rf_en is
    // synchronised is captured. A one-period pulse that ends before then is ignored.
    task automatic early_trigger(input bit by_reset, input bit keep_high, input int lead);
        int rises;
        int expected;

        async_slot();
        if (by_reset) begin
            rst_n <= 1'b0;
            rf_en <= 1'b1;
        end else begin
            rf_en <= 1'b0;
        end
        repeat (3) @(posedge counter_clk);
        new_plant();
        expected = first_code();
        rises = clear_rises;

        @(negedge clk);
        if (lead > 0) begin
            trigger <= 1'b1;
            repeat (lead) @(negedge clk);
        end
        if (by_reset) rst_n <= 1'b1;
        else rf_en <= 1'b1;
        trigger <= 1'b1;

        if (!keep_high) begin
            early_pulses++;
            @(negedge clk);
            trigger <= 1'b0;
            idle_checks(LOCK_CLOCKS + 3, "early trigger pulse ignored");
            check(clear_rises == rises, "no search from an early pulse");
        end else begin
            early_captures++;
            repeat (2) @(posedge counter_clk);
            #0.1;
            check(clear === 1'b1 && code === 3'd0 && locked === 1'b0,
                  "held trigger seen once rf_en is synchronised");
            repeat (LOCK_CLOCKS) @(posedge counter_clk);
            #0.1;
            check(locked === 1'b1 && code === expected,
                  $sformatf("early trigger locks code %0d, first code at the target %0d", code, expected));
            check(clear_rises - rises == 1, "one search for an early trigger");
            @(negedge clk);
            trigger <= 1'b0;
        end
        repeat (2) @(posedge counter_clk);
    endtask

    // SEQUENCE
    // Every case runs at the fast, typical and slow corners' delays from the strobe to the code edge:
    // the six delay buffers (1.8, 2.3 and 3.2 ns) and the logic's own clock tree and clock to output
    // (0.75 ns at the flow's fast corner, 2.3 ns at its slow one, about 1.2 ns between).
    real delays[3] = '{2.6, 3.5, 5.5};

    initial begin
        #1;
        rst_n = 1'b0;
        for (int corner = 0; corner < 3; corner++) begin
            rst_n <= 1'b0;
            rf_en <= 1'b0;
            trigger <= 1'b0;
            counter_delay = delays[corner];
            repeat (3) @(posedge clk);
            model_valid = 1'b1;
            async_slot();
            rst_n <= 1'b1;
            rf_en <= 1'b1;
            repeat (4) @(posedge counter_clk);

            repeat (120) begin
                new_plant();
                run_search(pick(1, 4), pick(0, 6));
            end

            repeat (3) begin
                unreachable_plant();
                run_search(1, pick(2, 5));
            end

            new_plant();
            run_search(1, 3);
            new_plant();
            run_search(6, 2);
            new_plant();
            run_search(12, 2);

            for (int after = 1; after <= 7; after++) restarted_search(after);
            for (int after = 0; after <= 7; after++) enable_drop(after, 1'b0);
            repeat (3) enable_drop(0, 1'b1);
            for (int after = 1; after <= 7; after += 2) reset_during_search(after);

            early_trigger(1'b1, 1'b1, 0);
            early_trigger(1'b1, 1'b1, 1);
            early_trigger(1'b0, 1'b1, 0);
            early_trigger(1'b0, 1'b1, 1);
            early_trigger(1'b1, 1'b0, 0);
            early_trigger(1'b0, 1'b0, 0);

            repeat (20) begin
                new_plant();
                run_search(pick(1, 3), pick(0, 3));
            end
        end

        // COVERAGE CHECKS
        for (int value = 0; value < 8; value++)
            check(lock_codes[value] > 0, $sformatf("no lock seen at code %0d", value));
        check(restarts >= 21, "restarts during a search");
        check(relocks > 0, "second triggers after a lock above code 0");
        check(held > 0 && single > 0, "held and one-period triggers");
        check(early_captures == 12 && early_pulses == 6, "early triggers");
        check(enable_drops == 33 && resets == 12, "rf_en drops and resets");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
