// Sequencer testbench with the real-number model
`timescale 1ns/1ps

module korlin_sequencer_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam real VOUT_MIN = 3.069;
    localparam real VOUT_CLAMP = 5.0;
    localparam int  FAULT_CLOCKS = 128;
    localparam int  TRIP_TO_READY_EDGES = 4;

    logic clk_raw = 1'b0;
    logic en = 1'b0;
    logic en_latched = 1'b0;
    logic clk;
    logic trip_model;
    logic trip_forced = 1'b0;
    logic force_trip = 1'b0;
    logic trip;
    logic pump_en, ready, fault, boost;
    real  vout;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int pump_edges = 0;
    int boost_edges = 0;
    int boost_mismatches = 0;
    int shutdown_toggles = 0;
    real pump_rise = -1.0;
    real ready_rise = -1.0;
    real fault_rise = -1.0;
    real boost_rise = -2.0;
    real boost_fall = -2.0;
    string run_case = "startup";

    // Gate the clock as the clock driver does, latched while CLK is low,
    // so CLKG never carries a runt edge when EN moves.
    always #(CLOCK_PERIOD / 2) clk_raw = ~clk_raw;
    always_latch if (!clk_raw) en_latched = en;
    assign clk = clk_raw & en_latched;

    assign trip = force_trip ? trip_forced : trip_model;

    korlin_sequencer dut (
        .clk(clk), .en(en), .trip(trip),
        .pump_en(pump_en), .ready(ready), .fault(fault), .boost(boost)
    );

    korlin_boost_model model (
        .clk(clk), .en(en), .pump_en(pump_en), .boost(boost), .trip(trip_model), .vout(vout)
    );

    // Count clock edges, and edges that see PUMP_EN or BOOST
    always @(posedge clk) begin
        edges <= edges + 1;
        if (pump_en) pump_edges <= pump_edges + 1;
        if (boost) boost_edges <= boost_edges + 1;
    end

    // Time the output edges
    always @(posedge pump_en) pump_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;
    always @(posedge fault) fault_rise = $realtime;
    always @(posedge boost) boost_rise = $realtime;
    always @(negedge boost) boost_fall = $realtime;

    // Compare BOOST with PUMP_EN and not READY halfway between edges
    always @(negedge clk_raw) begin
        if (boost !== (pump_en && !ready)) boost_mismatches++;
    end

    // Watch the outputs in shutdown
    always @(pump_en or ready or fault or boost) begin
        if (!en && $time > 0 && (pump_en || ready || fault || boost)) shutdown_toggles++;
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("  FAIL %s, at %0.1f ns", what, $realtime);
        end else begin
            $display("  pass %s", what);
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk_raw);
    endtask

    task automatic enable_low(input real hold_ns);
        en = 1'b0;
        #1;
        check(!pump_en && !ready && !fault && !boost, "every output low 1 ns after EN falls");
        #(hold_ns - 1);
        check(!pump_en && !ready && !fault && !boost, "every output low at the end of shutdown");
    endtask

    // Wait for READY or FAULT, at most a number of raw clocks
    task automatic wait_ready(input int limit);
        fork
            begin : waiting
                wait (ready || fault);
            end
            begin
                clocks(limit);
            end
        join_any
        disable fork;
    endtask

    // Start from 0 V
    task automatic case_startup();
        int trip_edge;
        int ready_edge;
        real vout_at_ready;

        $display("case startup from 0 V");
        edges = 0;
        en = 1'b1;

        fork
            begin
                @(posedge trip_model);
                trip_edge = edges;
            end
            begin
                @(posedge ready);
                ready_edge = edges;
                vout_at_ready = vout;
            end
        join_any
        wait (ready || fault);
        #1;
        check(ready && !fault, "READY rises and FAULT stays low");
        check(trip_model, "TRIP high when READY rises");
        check(ready_edge - trip_edge == TRIP_TO_READY_EDGES,
              $sformatf("READY on the edge %0d after TRIP (%0d)", TRIP_TO_READY_EDGES, ready_edge - trip_edge));
        check(vout_at_ready > VOUT_MIN, $sformatf("VOUT above %.3f V at READY (%.3f V)", VOUT_MIN, vout_at_ready));
        check(pump_en, "PUMP_EN high once READY");
        check(boost_rise == pump_rise, "BOOST rises at the PUMP_EN edge");
        check(!boost && boost_fall == ready_rise, "BOOST falls at the READY edge");

        clocks(200);
        check(ready && pump_en && !fault && !boost, "READY and PUMP_EN hold and BOOST stays low, 200 clocks on");
    endtask

    // Enable again with VOUT charged
    task automatic case_reenable();
        real vout_at_enable;

        $display("case re-enable with VOUT charged");
        enable_low(1000.0);
        vout_at_enable = vout;
        en = 1'b1;
        wait_ready(FAULT_CLOCKS);
        #1;
        check(ready && !fault, $sformatf("READY again from %.3f V", vout_at_enable));
        check(vout > VOUT_MIN, $sformatf("VOUT above %.3f V at READY (%.3f V)", VOUT_MIN, vout));
        clocks(200);
        check(ready && pump_en && !fault, "READY and PUMP_EN hold, 200 clocks on");
    endtask

    // A TRIP pulse shorter than one clock period
    task automatic case_short_trip();
        real offsets[3] = '{2.0, 20.0, 45.0};

        $display("case TRIP pulses shorter than one clock");
        enable_low(1000.0);
        force_trip = 1'b1;
        trip_forced = 1'b0;
        en = 1'b1;
        clocks(10);

        foreach (offsets[i]) begin
            #(offsets[i]);
            trip_forced = 1'b1;
            #(CLOCK_PERIOD - 1.0);
            trip_forced = 1'b0;
            @(negedge clk_raw);
            clocks(8);
            check(!ready && !fault && boost,
                  $sformatf("no READY and BOOST held after a %.0f ns pulse %.0f ns after an edge",
                            CLOCK_PERIOD - 1.0, offsets[i]));
        end

        // Hold TRIP for three clocks, which must count
        trip_forced = 1'b1;
        clocks(3);
        trip_forced = 1'b0;
        clocks(4);
        check(ready && !fault && !boost, "READY and no BOOST after TRIP held for three clocks");
        force_trip = 1'b0;
    endtask

    // Drop EN before the first trip, then start again
    task automatic case_enable_drop();
        $display("case EN falling mid-start");
        en = 1'b1;
        clocks(20);
        check(pump_en && boost && !ready && !fault, "pumping with BOOST and not ready 20 clocks after EN");
        enable_low(2000.0);

        en = 1'b1;
        wait_ready(4 * FAULT_CLOCKS);
        #1;
        check(ready && !fault, "READY after the next enable");
        enable_low(1000.0);
    endtask

    // Never trip: the sense path is open
    task automatic case_no_trip();
        real vout_max = 0.0;
        int pump_edges_at_fault;

        $display("case no trip");
        pump_edges = 0;
        boost_edges = 0;
        en = 1'b1;

        fork
            begin : watching
                forever begin
                    @(posedge clk_raw);
                    if (vout > vout_max) vout_max = vout;
                end
            end
            begin
                wait_ready(4 * FAULT_CLOCKS);
            end
        join_any
        #1;
        pump_edges_at_fault = pump_edges;
        check(fault && !ready, "FAULT without READY");
        check(pump_edges_at_fault == FAULT_CLOCKS,
              $sformatf("FAULT after %0d clocks of PUMP_EN (%0d)", FAULT_CLOCKS, pump_edges_at_fault));
        check(!pump_en, "PUMP_EN low with FAULT");
        check(!boost && boost_fall == fault_rise, "BOOST falls at the FAULT edge");
        check(boost_edges == FAULT_CLOCKS,
              $sformatf("BOOST high on %0d edges before FAULT (%0d)", FAULT_CLOCKS, boost_edges));

        clocks(400);
        disable fork;
        check(fault && !pump_en && !ready && !boost, "FAULT holds and PUMP_EN and BOOST stay low, 400 clocks on");
        check(pump_edges == FAULT_CLOCKS && boost_edges == FAULT_CLOCKS, "no PUMP_EN or BOOST edge after FAULT");
        check(vout_max < VOUT_CLAMP, $sformatf("VOUT under %.1f V (%.3f V)", VOUT_CLAMP, vout_max));
        enable_low(1000.0);
    endtask

    // BOOST edges with TRIP forced
    task automatic case_boost();
        $display("case BOOST from PUMP_EN to READY");
        force_trip = 1'b1;
        trip_forced = 1'b0;
        en = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(!boost && !pump_en, "BOOST and PUMP_EN low after two CLKG edges");
        @(posedge clk);
        #1;
        check(boost && pump_en, "BOOST and PUMP_EN high on the third CLKG edge");

        clocks(20);
        check(boost && pump_en && !ready, "BOOST holds with no trip, 20 clocks on");

        // Trip, then let TRIP fall as it does in regulation
        trip_forced = 1'b1;
        wait_ready(10);
        #1;
        check(ready && !boost, "READY and BOOST low after the trip");
        check(boost_fall == ready_rise, "BOOST falls at the READY edge");
        trip_forced = 1'b0;
        clocks(50);
        check(ready && pump_en && !boost, "BOOST stays low with TRIP low again, 50 clocks on");
        enable_low(1000.0);

        // Drop EN with BOOST high
        en = 1'b1;
        clocks(10);
        check(boost && !ready, "BOOST high again after the next enable");
        enable_low(1000.0);
        force_trip = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("case=%s", run_case));
        #1000;
        check(!pump_en && !ready && !fault && !boost, "every output low before enable");

        case (run_case)
            "startup": begin
                case_startup();
                case_reenable();
                case_short_trip();
            end
            "enable_drop": case_enable_drop();
            "no_trip": case_no_trip();
            "boost": case_boost();
            default: begin
                failures++;
                $display("  FAIL unknown case %s", run_case);
            end
        endcase

        check(shutdown_toggles == 0, $sformatf("no output moves while EN is low (%0d)", shutdown_toggles));
        check(boost_mismatches == 0,
              $sformatf("BOOST equals PUMP_EN and not READY at every falling clock (%0d)", boost_mismatches));
        $display("checks %0d, failed %0d", checks, failures);
        $display("run failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #200_000;
        $display("  FAIL bench timed out");
        $display("run failures = %0d", failures + 1);
        $finish;
    end

endmodule
