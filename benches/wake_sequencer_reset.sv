// Wake-up sequencer reset test
`timescale 1ns/1ps

module wake_sequencer_reset;

    localparam int WakeEdges = 35;
    localparam int PeriodLimit = 2000;
    localparam int ShownUnknowns = 30;

    logic clk;
    logic rst_n;
    logic en;
    logic en_a;
    logic fc;
    logic ready;

    wake_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .en_a(en_a),
        .fc(fc),
        .ready(ready)
    );

    int samples;
    int unknown_outputs;
    int cases;
    string test_case;

    // Count one output if it is X or Z
    task automatic check_known(input string name, input logic value);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= ShownUnknowns)
                $display("unknown output at %0.1f ns: %s is %b (%s)", $realtime, name, value, test_case);
        end
    endtask

    // Copies whose inputs are driven from time zero
    driven_from_time_zero #(
        .Name("EN low and CLK stopped from time zero, RST_N pulsed, then a wake"),
        .RstNAtStart(1'b1), .EnAtStart(1'b0), .ClockRuns(1'b0)
    ) stopped ();

    driven_from_time_zero #(
        .Name("EN low and CLK running from time zero, RST_N pulsed, then a wake"),
        .RstNAtStart(1'b1), .EnAtStart(1'b0), .ClockRuns(1'b1)
    ) running ();

    driven_from_time_zero #(
        .Name("EN high and CLK running from time zero, RST_N low from time zero"),
        .RstNAtStart(1'b0), .EnAtStart(1'b1), .ClockRuns(1'b1)
    ) held ();

    task automatic check_outputs();
        check_known("EN_A", en_a);
        check_known("FC", fc);
        check_known("READY", ready);
    endtask

    // Run the clock for a number of cycles, checking after each edge
    task automatic clock_cycles(input int count);
        repeat (count) begin
            #2.0 clk = 1'b1;
            #1.0 check_outputs();
            #4.0 clk = 1'b0;
            #1.0 check_outputs();
            #2.0;
        end
    endtask

    // Wait with the clock stopped, checking now and then
    task automatic hold(input int count);
        repeat (count) begin
            #7.3 check_outputs();
        end
    endtask

    task automatic start_case(input string name);
        test_case = name;
        cases++;
        $display("case %0d: %s", cases, name);
    endtask

    // Stop a test that runs past its length
    initial begin
        repeat (PeriodLimit) #10.0;
        $fatal(1, "more than %0d periods of 10 ns, the test did not reach its end", PeriodLimit);
    end

    initial begin
        // Power up with every input unknown
        #2.0;

        start_case("RST_N low, EN low, clock stopped, from power-up");
        rst_n = 1'b0;
        en = 1'b0;
        clk = 1'b0;
        hold(4);

        start_case("RST_N low, EN high, clock stopped");
        en = 1'b1;
        hold(4);

        start_case("RST_N low, EN high, clock running");
        clock_cycles(6);

        start_case("RST_N low, EN low, clock running");
        en = 1'b0;
        clock_cycles(6);

        start_case("RST_N low, EN unknown, clock running");
        en = 1'bx;
        clock_cycles(3);
        en = 1'b0;

        start_case("RST_N released, EN low, clock stopped");
        rst_n = 1'b1;
        hold(4);

        start_case("wake after reset");
        en = 1'b1;
        clock_cycles(WakeEdges);

        start_case("RST_N low after a full wake, EN high, clock running");
        rst_n = 1'b0;
        clock_cycles(5);

        start_case("RST_N low, EN high, clock stopped after a wake");
        hold(4);

        start_case("RST_N low, EN low, clock stopped after a wake");
        en = 1'b0;
        hold(4);

        start_case("RST_N low, EN low, clock running after a wake");
        clock_cycles(5);

        start_case("RST_N released, EN low, clock running");
        rst_n = 1'b1;
        clock_cycles(3);

        // Reset in the middle of the count, then the clock stops
        for (int edges = 1; edges <= WakeEdges; edges += 4) begin
            start_case($sformatf("RST_N low after %0d edges, EN high, clock stopped", edges));
            en = 1'b1;
            clock_cycles(edges);
            #1.5 rst_n = 1'b0;
            hold(3);
            en = 1'b0;
            hold(2);
            rst_n = 1'b1;
            hold(2);
        end

        start_case("wake after the last reset");
        en = 1'b1;
        clock_cycles(WakeEdges);

        // Add the copies driven from time zero
        wait (stopped.done && running.done && held.done);
        samples += stopped.samples + running.samples + held.samples;
        unknown_outputs += stopped.unknown_outputs + running.unknown_outputs + held.unknown_outputs;
        cases += 3;

        $display("%0d output samples in %0d cases", samples, cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

// Sequencer with its inputs driven from time zero
// The inputs hold their values from the start, so none goes from X to a
// level. RST_N is low from 2 ns to 12 ns (or from time zero to
// 12 ns), EN rises at 101 ns, and CLK runs at 100 MHz from time zero or from
// EN. Every output is checked each nanosecond for 500 ns, on a grid clear of
// the edges, which ends at least 100 ns after READY rises.
module driven_from_time_zero #(
    parameter string Name = "",
    parameter bit RstNAtStart = 1'b1,
    parameter bit EnAtStart = 1'b0,
    parameter bit ClockRuns = 1'b0
);

    localparam int Samples = 500;
    localparam int ShownUnknowns = 10;

    logic clk = 1'b0;
    logic rst_n = RstNAtStart;
    logic en = EnAtStart;
    logic en_a;
    logic fc;
    logic ready;

    wake_sequencer dut (.*);

    int samples;
    int unknown_outputs;
    bit done;

    // Count one output if it is X or Z
    task automatic check_known(input string name, input logic value);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= ShownUnknowns)
                $display("unknown output at %0.1f ns: %s is %b (%s)", $realtime, name, value, Name);
        end
    endtask

    // Pulse RST_N
    initial begin
        $display("case: %s", Name);
        if (RstNAtStart) begin
            #2.0 rst_n = 1'b0;
            #10.0 rst_n = 1'b1;
        end else begin
            #12.0 rst_n = 1'b1;
        end
    end

    // Raise EN
    initial begin
        #101.0 en = 1'b1;
    end

    // Run CLK, first rising edge 5 ns after it starts
    initial begin
        if (!ClockRuns)
            wait (en === 1'b1);
        forever begin
            #5.0 clk = 1'b1;
            #5.0 clk = 1'b0;
        end
    end

    // Check the outputs
    initial begin
        #0.5;
        repeat (Samples) begin
            check_known("EN_A", en_a);
            check_known("FC", fc);
            check_known("READY", ready);
            #1.0;
        end
        done = 1'b1;
    end

    // Report the wake
    always @(posedge ready)
        $display("READY rose at %0.1f ns (%s)", $realtime, Name);

endmodule
