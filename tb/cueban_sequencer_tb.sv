`timescale 1ns / 1ps

module cueban_sequencer_tb;

    localparam realtime PERIOD = 250.0;
    localparam int REF_EDGE = 2;
    localparam int BIAS_EDGE = REF_EDGE + 2;
    localparam int READY_EDGE = REF_EDGE + 13;
    localparam realtime CHECK_DELAY = 1.0;
    localparam realtime PD_CHECK_DELAY = 0.1;
    localparam realtime STOPPED_CHECK = 100.0;
    localparam realtime TIME_LIMIT = 1.0e6;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic REF_EN;
    logic BIAS_EN;
    logic READY;

    cueban_sequencer dut (.CLK, .PD, .REF_EN, .BIAS_EN, .READY);

    // CLOCK
    // Clearing clock_on holds CLK at its level from the next half period on. After clock_on is set again, the
    // first toggle comes half a period later.
    logic clock_on = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_on)
            CLK = !CLK;
        else
            wait (clock_on);
    end

    // REFERENCE MODEL
    int edges = 0;  // rising clock edges since PD fell

    always @(posedge PD)
        edges = 0;

    always @(posedge CLK)
        if (!PD)
            edges++;

    function automatic logic [2:0] expected();
        if (PD)
            return 3'b000;
        return {edges >= REF_EDGE, edges >= BIAS_EDGE, edges >= READY_EDGE};
    endfunction

    // CHECKS
    string case_name = "reset with the clock stopped";
    logic checking = 1'b0;
    int checks = 0;
    int failures = 0;
    realtime last_edge = -1.0;
    realtime last_pd_rise = -1.0;

    task automatic fail(string what);
        failures++;
        $display("failure: %s, %s at %0.3f ns", case_name, what, $realtime);
    endtask

    task automatic compare(string when);
        checks++;
        if ({REF_EN, BIAS_EN, READY} !== expected())
            fail($sformatf("%s, REF_EN BIAS_EN READY %b where %b is expected after %0d edges", when,
                           {REF_EN, BIAS_EN, READY}, expected(), edges));
    endtask

    always @(posedge CLK) begin
        last_edge = $realtime;
        if (checking)
            #(CHECK_DELAY) compare("1 ns after a rising clock edge");
    end

    always @(posedge PD) begin
        last_pd_rise = $realtime;
        if (checking)
            #(PD_CHECK_DELAY) compare("0.1 ns after PD rose");
    end

    // An output may move only at a rising clock edge or a rising PD.
    always @(REF_EN, BIAS_EN, READY)
        if (checking && $realtime != last_edge && $realtime != last_pd_rise)
            fail($sformatf("REF_EN BIAS_EN READY changed to %b between clock edges", {REF_EN, BIAS_EN, READY}));

    // STIMULUS
    realtime fall_phases [9] = '{1.0, 3.0, 10.0, 62.5, 125.0, 187.5, 240.0, 247.0, 249.0};
    realtime rise_phases [3] = '{2.0, 120.0, 247.0};

    task automatic fall_after_edge(realtime phase);
        @(posedge CLK);
        #(phase) PD = 1'b0;
    endtask

    task automatic rise_after_edges(int count, realtime phase);
        repeat (count) @(posedge CLK);
        #(phase) PD = 1'b1;
    endtask

    task automatic full_wakeup(realtime phase);
        fall_after_edge(phase);
        rise_after_edges(READY_EDGE + 3, 40.0);
        repeat (2) @(posedge CLK);
    endtask

    task automatic hold_stopped(realtime duration);
        repeat (int'(duration / STOPPED_CHECK))
            #(STOPPED_CHECK) compare("clock stopped");
    endtask

    initial begin
        // RESET WITH THE CLOCK STOPPED
        #5;
        checking = 1'b1;
        PD = 1'b1;
        hold_stopped(1000.0);
        clock_on = 1'b1;
        repeat (3) @(posedge CLK);

        // PD PHASES
        foreach (fall_phases[index]) begin
            case_name = $sformatf("PD falls %0.1f ns after a rising edge", fall_phases[index]);
            full_wakeup(fall_phases[index]);
        end

        // PD RAISED DURING A WAKE-UP
        // Every other interruption is a pulse of 2 ns that ends before the next clock edge.
        for (int count = 1; count <= READY_EDGE + 3; count++) begin
            case_name = $sformatf("PD raised after edge %0d", count);
            fall_after_edge(fall_phases[count % $size(fall_phases)]);
            rise_after_edges(count, rise_phases[count % $size(rise_phases)]);
            if (count % 2)
                #2.0;
            else begin
                repeat (2) @(posedge CLK);
                #(fall_phases[count % $size(fall_phases)]);
            end
            PD = 1'b0;
            case_name = $sformatf("wake-up after PD was raised at edge %0d", count);
            rise_after_edges(READY_EDGE + 3, 40.0);
            repeat (2) @(posedge CLK);
        end

        // CLOCK STOPPED WITH PD HIGH
        case_name = "clock stopped low during a wake-up, PD falls while it is stopped";
        fall_after_edge(10.0);
        rise_after_edges(6, 30.0);
        @(negedge CLK) clock_on = 1'b0;
        hold_stopped(1000.0);
        PD = 1'b0;
        hold_stopped(1000.0);
        clock_on = 1'b1;
        rise_after_edges(READY_EDGE + 3, 40.0);
        repeat (2) @(posedge CLK);

        case_name = "clock stopped high after READY, PD falls 3 ns before the first rising edge";
        fall_after_edge(62.5);
        rise_after_edges(READY_EDGE + 3, 3.0);
        clock_on = 1'b0;
        hold_stopped(2000.0);
        // Stopped high, CLK falls half a period after the restart and rises a period after it.
        clock_on = 1'b1;
        #(PERIOD - 3.0) PD = 1'b0;
        rise_after_edges(READY_EDGE + 3, 40.0);
        repeat (2) @(posedge CLK);

        case_name = "clock stopped low and restarted with PD high";
        @(negedge CLK) clock_on = 1'b0;
        hold_stopped(2000.0);
        clock_on = 1'b1;
        repeat (3) @(posedge CLK);
        full_wakeup(1.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "the stimulus had not finished at %0.0f ns", TIME_LIMIT);
    end

endmodule
