// korlin-boost enable sequencer

module korlin_sequencer (
    input  logic clk,
    input  logic en,
    input  logic trip,
    output logic pump_en,
    output logic ready,
    output logic fault,
    output logic boost
);

    localparam int unsigned FAULT_CLOCKS = 128;

    logic [1:0] enable_sync;
    logic       clear_n;
    logic [1:0] trip_sync;
    logic       trip_last;
    logic       first_trip;
    logic [6:0] count;
    logic       count_done;
    logic       counting;
    logic       clk_gated;
    logic       clk_count;

    // Once READY or FAULT is set nothing changes until EN falls and clears
    // them, so the flops need no clock after it.
    korlin_sequencer_clock_gate stop_gate (
        .clk(clk), .enable(!(ready || fault)), .gated(clk_gated)
    );

    // Release the clear through two flops. EN low clears everything at
    // once, because CLKG has already stopped by then.
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign clear_n = enable_sync[1];

    // Synchronise TRIP
    always_ff @(posedge clk_gated or negedge clear_n) begin
        if (!clear_n) begin
            trip_sync <= 2'b00;
            trip_last <= 1'b0;
        end else begin
            trip_sync <= {trip_sync[0], trip};
            trip_last <= trip_sync[1];
        end
    end

    // A first trip needs TRIP on two edges in a row, so a pulse shorter
    // than one clock period never counts.
    assign first_trip = trip_sync[1] & trip_last;

    assign count_done = (count == 7'(FAULT_CLOCKS - 1));

    // Waiting for the first trip with the pump running
    assign counting = pump_en && !ready && !first_trip;

    // The counter's own gate passes only the edges on which it counts, in
    // place of an enable on each of its flops.
    korlin_sequencer_clock_gate count_gate (
        .clk(clk), .enable(counting && !count_done), .gated(clk_count)
    );

    // Count pump clocks until the first trip
    always_ff @(posedge clk_count or negedge clear_n) begin
        if (!clear_n) count <= '0;
        else          count <= count + 7'd1;
    end

    // PUMP_EN, READY and FAULT
    always_ff @(posedge clk_gated or negedge clear_n) begin
        if (!clear_n) begin
            pump_en <= 1'b0;
            ready   <= 1'b0;
            fault   <= 1'b0;
        end else begin
            if (first_trip) ready <= 1'b1;

            if (counting) begin
                if (count_done) begin
                    fault   <= 1'b1;
                    pump_en <= 1'b0;
                end
            end else if (!fault) begin
                pump_en <= 1'b1;
            end
        end
    end

    // BOOST from the PUMP_EN edge to the READY or FAULT edge
    // A flop, because the clear drops PUMP_EN and READY together and their AND could pulse.
    always_ff @(posedge clk_gated or negedge clear_n) begin
        if (!clear_n)                                    boost <= 1'b0;
        else if (first_trip || (counting && count_done)) boost <= 1'b0;
        else if (!pump_en && !fault)                     boost <= 1'b1;
    end

endmodule

// Clock gate: the enable is taken while the clock is low, so the gated clock
// never carries a cut pulse. The kit's latch-and-AND cell in the netlist, the
// same latch and AND in simulation.
module korlin_sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch_and (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic latched;
    always_latch begin
        if (!clk) latched = enable;
    end
    assign gated = clk & latched;
`endif

endmodule
