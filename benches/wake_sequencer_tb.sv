// Wake-up sequencer testbench
`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam int N1 = 20;
    localparam int N2 = 7;
    localparam int SyncStages = 2;
    localparam int Seed = 20240611;
    localparam int RandomSteps = 600;
    localparam int EdgeLimit = 200000;
    localparam int PeriodLimit = 100000;
    localparam int ShownMismatches = 30;

    localparam real Period = 10.0;
    localparam real Settle = 0.013;
    localparam real FirstEdgeDelay = 5.0;
    localparam real ReadyTime = 295.0;

    // Edges since release at which each output moves
    localparam int EnableEdge = SyncStages + 1;
    localparam int FcFallEdge = EnableEdge + N1;
    localparam int ReadyEdge = FcFallEdge + N2;

    logic clk;
    logic rst_n;
    logic en;
    logic en_a;
    logic fc;
    logic ready;

    wake_sequencer #(.N1(N1), .N2(N2)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .en_a(en_a),
        .fc(fc),
        .ready(ready)
    );

    int seed;
    int checks;
    int failures;
    int scenarios;
    string scenario;

    // Reference model state
    int edges;
    bit model_clear_n;

    // Clock control
    bit clock_on;
    bit clock_parked;
    int clock_edges;

    // Wake timing, relative to EN rising
    real en_rise_time;
    real en_a_rise_time;
    real fc_fall_time;
    real ready_rise_time;
    real first_en_a_delay;
    real first_fc_delay;
    real first_ready_delay;

    // Draw from the fixed seed
    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0)
            value = -value;
        return low + value % (high - low + 1);
    endfunction

    // Pick a delay after a rising edge, clear of both rising edges
    function automatic real pick_phase();
        return 0.1 * pick(3, 94);
    endfunction

    // Reference model
    // EN passes the two synchroniser flops, EN_A and FC rise on the next
    // edge, FC falls N1 edges later and READY rises N2 edges after that.
    function automatic logic expected_en_a();
        return edges >= EnableEdge;
    endfunction

    function automatic logic expected_fc();
        return edges >= EnableEdge && edges < FcFallEdge;
    endfunction

    function automatic logic expected_ready();
        return edges >= ReadyEdge;
    endfunction

    task automatic model_inputs();
        model_clear_n = rst_n && en;
        if (!model_clear_n)
            edges = 0;
    endtask

    task automatic model_edge();
        if (model_clear_n)
            edges++;
    endtask

    // Compare one signal
    task automatic check_bit(input string name, input logic actual, input logic expected, input string where);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= ShownMismatches)
                $display("mismatch at %0.1f ns, %s: %s is %b, expected %b (%s, %0d edges since release)",
                         $realtime, where, name, actual, expected, scenario, edges);
        end
    endtask

    task automatic check_outputs(input string where);
        check_bit("EN_A", en_a, expected_en_a(), where);
        check_bit("FC", fc, expected_fc(), where);
        check_bit("READY", ready, expected_ready(), where);
    endtask

    task automatic check_delay(input string name, input real actual, input real expected);
        checks++;
        if (actual < 0.0 || actual - expected > 0.001 || expected - actual > 0.001) begin
            failures++;
            if (failures <= ShownMismatches)
                $display("mismatch at %0.1f ns: %s %0.3f ns after EN, expected %0.3f ns (%s)",
                         $realtime, name, actual, expected, scenario);
        end
    endtask

    // Clock and its checks
    always begin
        clock_parked = 1'b1;
        wait (clock_on);
        clock_parked = 1'b0;

        clk = 1'b1;
        model_edge();
        clock_edges++;
        if (clock_edges > EdgeLimit)
            $fatal(1, "more than %0d CLK edges, the bench did not reach its end", EdgeLimit);
        #(Settle);
        check_outputs("after a rising CLK edge");
        #(Period / 2 - Settle);

        clk = 1'b0;
        #(Settle);
        check_outputs("after a falling CLK edge");
        #(Period / 2 - Settle);
    end

    // Stop a bench that runs past its length
    // The edge limit holds while CLK runs and this one while it is stopped.
    initial begin
        repeat (PeriodLimit) #(Period);
        $fatal(1, "more than %0d CLK periods, the bench did not reach its end", PeriodLimit);
    end

    // Record output transitions
    always @(posedge en_a)
        en_a_rise_time = $realtime;

    always @(negedge fc)
        fc_fall_time = $realtime;

    always @(posedge ready)
        ready_rise_time = $realtime;

    // Check after every input edge
    // Input edges sit on a 0.1 ns grid from the clock edges, and every check
    // is a few ps off it, so that no check shares a time step with an input.
    event input_changed;
    string input_note;

    always @(input_changed) begin
        #(Settle);
        check_outputs(input_note);
    end

    // Drive inputs
    // An input edge is never placed on a rising CLK edge, because that is a
    // race in RTL simulation that the synchroniser resolves only in silicon.
    task automatic set_en(input logic value);
        en = value;
        model_inputs();
        if (value) begin
            en_rise_time = $realtime;
            en_a_rise_time = -1.0;
            fc_fall_time = -1.0;
            ready_rise_time = -1.0;
        end
        input_note = value ? "after EN rose" : "after EN fell";
        -> input_changed;
    endtask

    task automatic set_rst_n(input logic value);
        rst_n = value;
        model_inputs();
        input_note = value ? "after RST_N rose" : "after RST_N fell";
        -> input_changed;
    endtask

    task automatic start_clock();
        int target;
        target = clock_edges + 1;
        clock_on = 1'b1;
        wait (clock_edges >= target);
    endtask

    task automatic stop_clock();
        clock_on = 1'b0;
        wait (clock_parked);
    endtask

    task automatic cycles(input int count);
        int target;
        if (!clock_on && count > 0)
            $fatal(1, "waiting for CLK edges with the clock stopped (%s)", scenario);
        target = clock_edges + count;
        wait (clock_edges >= target);
    endtask

    task automatic idle(input real duration);
        #(duration);
        check_outputs("while idle");
    endtask

    // Wake with the first CLK edge a given time after EN
    // Returns on the first edge after release.
    task automatic wake_after_en(input real clock_delay);
        set_en(1'b1);
        #(clock_delay);
        start_clock();
    endtask

    // Wake with the clock already running, EN at a random phase
    task automatic wake_clock_first(input int early_edges);
        start_clock();
        cycles(early_edges);
        #(pick_phase());
        set_en(1'b1);
        cycles(1);
    endtask

    task automatic random_wake();
        if (pick(0, 2) == 0)
            wake_clock_first(pick(0, 2));
        else
            wake_after_en(0.1 * pick(3, 150));
    endtask

    // EN low, then the clock stops a few edges later
    task automatic power_down(input int extra_edges);
        #(pick_phase());
        set_en(1'b0);
        cycles(extra_edges);
        stop_clock();
        idle(0.1 * pick(50, 500));
    endtask

    // Reset pulse held for a number of CLK edges
    // A pulse within one cycle ends before the next rising edge.
    task automatic reset_pulse(input int hold_edges);
        if (hold_edges == 0) begin
            #(0.1 * pick(3, 40));
            set_rst_n(1'b0);
            #(0.1 * pick(1, 50));
            set_rst_n(1'b1);
        end else begin
            #(pick_phase());
            set_rst_n(1'b0);
            cycles(hold_edges);
            #(pick_phase());
            set_rst_n(1'b1);
        end
    endtask

    // Time a wake against the model
    task automatic check_wake_times(input real first_edge_delay);
        check_delay("EN_A rise", en_a_rise_time - en_rise_time, first_edge_delay + (EnableEdge - 1) * Period);
        check_delay("FC fall", fc_fall_time - en_rise_time, first_edge_delay + (FcFallEdge - 1) * Period);
        check_delay("READY rise", ready_rise_time - en_rise_time, first_edge_delay + (ReadyEdge - 1) * Period);
    endtask

    // Time a full wake against the first one
    task automatic timed_wake();
        wake_after_en(FirstEdgeDelay);
        cycles(ReadyEdge + 8);
        check_delay("EN_A rise", en_a_rise_time - en_rise_time, first_en_a_delay);
        check_delay("FC fall", fc_fall_time - en_rise_time, first_fc_delay);
        check_delay("READY rise", ready_rise_time - en_rise_time, first_ready_delay);
        check_wake_times(FirstEdgeDelay);
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        scenarios++;
    endtask

    task automatic report_group(input string name, input int count);
        $display("%s: %0d scenarios, %0d checks so far, %0d mismatches so far", name, count, checks, failures);
    endtask

    initial begin
        int count;

        seed = Seed;
        $display("wake sequencer bench, N1 = %0d, N2 = %0d, seed %0d", N1, N2, Seed);

        // Power up in reset
        // The inputs start unknown and are driven at 1 ns.
        begin_scenario("power-up");
        #(1.0);
        clk = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        model_inputs();
        idle(20.0);
        set_rst_n(1'b1);
        idle(20.0);

        // First wake, first edge 5 ns after EN
        begin_scenario("first wake");
        wake_after_en(FirstEdgeDelay);
        cycles(ReadyEdge + 20);
        first_en_a_delay = en_a_rise_time - en_rise_time;
        first_fc_delay = fc_fall_time - en_rise_time;
        first_ready_delay = ready_rise_time - en_rise_time;
        check_wake_times(FirstEdgeDelay);
        check_delay("READY rise", first_ready_delay, ReadyTime);
        $display("first wake: EN_A %0.1f ns, FC low %0.1f ns, READY %0.1f ns after EN",
                 first_en_a_delay, first_fc_delay, first_ready_delay);
        power_down(2);

        // Second wake after a power-down
        begin_scenario("second wake");
        timed_wake();
        power_down(0);
        report_group("first and second wake", 3);

        // Clock phases against EN
        count = 0;
        for (int tenths = 3; tenths <= 147; tenths += 8) begin
            begin_scenario($sformatf("first edge %0.1f ns after EN", 0.1 * tenths));
            count++;
            wake_after_en(0.1 * tenths);
            cycles(ReadyEdge + 3);
            check_wake_times(0.1 * tenths);
            power_down(pick(0, 3));
        end
        for (int early = 0; early <= 3; early++) begin
            begin_scenario($sformatf("clock running %0d edges before EN", early));
            count++;
            wake_clock_first(early);
            cycles(ReadyEdge + 3);
            power_down(pick(0, 3));
        end
        report_group("clock phases", count);

        // EN low at every count
        // For up to 2 edges EN is still in the synchroniser, and from the
        // third edge on the counter holds each of its values in turn.
        count = 0;
        begin_scenario("EN low before the first edge");
        count++;
        start_clock();
        #(0.1 * pick(3, 30));
        set_en(1'b1);
        #(0.1 * pick(3, 30));
        set_en(1'b0);
        stop_clock();
        idle(30.0);
        timed_wake();
        power_down(pick(0, 3));
        for (int fall_edges = 1; fall_edges <= ReadyEdge + 4; fall_edges++) begin
            begin_scenario($sformatf("EN low after %0d edges", fall_edges));
            count++;
            random_wake();
            cycles(fall_edges - 1);
            power_down(pick(0, 3));
            timed_wake();
            power_down(pick(0, 3));
        end
        report_group("EN low at every count", count);

        // Reset in every state
        count = 0;
        begin_scenario("reset in power-down, clock stopped");
        count++;
        set_rst_n(1'b0);
        idle(25.0);
        set_rst_n(1'b1);
        idle(25.0);
        timed_wake();
        power_down(0);

        begin_scenario("reset before the first edge");
        count++;
        start_clock();
        #(0.1 * pick(3, 30));
        set_en(1'b1);
        #(0.1 * pick(3, 30));
        set_rst_n(1'b0);
        cycles(2);
        #(pick_phase());
        set_rst_n(1'b1);
        cycles(ReadyEdge + 3);
        power_down(pick(0, 3));

        for (int reset_edges = 1; reset_edges <= ReadyEdge + 4; reset_edges++) begin
            begin_scenario($sformatf("reset after %0d edges", reset_edges));
            count++;
            random_wake();
            cycles(reset_edges - 1);
            reset_pulse(pick(0, 3));
            cycles(ReadyEdge + 3);
            power_down(pick(0, 3));
            timed_wake();
            power_down(pick(0, 3));
        end

        begin_scenario("reset with EN low, clock running");
        count++;
        random_wake();
        cycles(pick(EnableEdge, ReadyEdge + 3));
        #(pick_phase());
        set_en(1'b0);
        cycles(1);
        #(pick_phase());
        set_rst_n(1'b0);
        cycles(2);
        #(pick_phase());
        set_rst_n(1'b1);
        cycles(2);
        stop_clock();
        idle(20.0);
        timed_wake();
        power_down(0);

        begin_scenario("EN rising during reset");
        count++;
        set_rst_n(1'b0);
        idle(10.0);
        wake_after_en(3.0);
        cycles(4);
        #(pick_phase());
        set_rst_n(1'b1);
        cycles(ReadyEdge + 3);
        power_down(pick(0, 3));
        report_group("reset in every state", count);

        // Random sequences
        count = 0;
        for (int step = 0; step < RandomSteps; step++) begin
            begin_scenario($sformatf("random step %0d", step));
            count++;
            case (pick(0, 5))
                0: begin
                    set_rst_n(1'b0);
                    idle(0.1 * pick(3, 300));
                    set_rst_n(1'b1);
                    idle(0.1 * pick(3, 100));
                end
                1: begin
                    random_wake();
                    cycles(pick(0, ReadyEdge + 5));
                    reset_pulse(pick(0, 3));
                    cycles(pick(1, ReadyEdge + 5));
                    power_down(pick(0, 3));
                end
                default: begin
                    random_wake();
                    cycles(pick(0, ReadyEdge + 5));
                    power_down(pick(0, 3));
                end
            endcase
        end
        report_group("random sequences", count);

        // Last timed wake
        begin_scenario("last wake");
        timed_wake();
        power_down(0);

        $display("%0d checks in %0d scenarios, %0d CLK edges", checks, scenarios, clock_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
