// Sequencer reset test
`timescale 1ns/1ps

module korlin_sequencer_reset_tb;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic trip = 1'bx;
    logic pump_en, ready, fault, boost;
    logic [3:0] unknown = 4'b0000;
    int samples = 0;

    korlin_sequencer dut (
        .clk(clk), .en(en), .trip(trip),
        .pump_en(pump_en), .ready(ready), .fault(fault), .boost(boost)
    );

    // Note every output that is ever x or z after reset
    task automatic sample();
        logic [3:0] outputs;
        outputs = {pump_en, ready, fault, boost};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        end
    endtask

    function automatic string state(input logic seen);
        return seen ? "unknown" : "known";
    endfunction

    task automatic clocks(input int count);
        repeat (count) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
            sample();
        end
    endtask

    initial begin
        // Drive EN low out of power-up with TRIP unknown, as the
        // comparator is unpowered. The RTL clear acts on the edge of EN,
        // so EN starts unknown rather than low.
        #5 en = 1'b0;
        #200;
        sample();

        // Enable, then trip
        trip = 1'b0;
        #10 en = 1'b1;
        clocks(20);
        trip = 1'b1;
        clocks(20);
        trip = 1'b0;
        clocks(20);

        // Shut down with the clock stopped
        en = 1'b0;
        #100;
        sample();

        // Enable with no trip until FAULT
        #10 en = 1'b1;
        clocks(200);
        en = 1'b0;
        #100;
        sample();

        $display("reset: pump_en %s, ready %s, fault %s, boost %s over %0d samples",
                 state(unknown[3]), state(unknown[2]), state(unknown[1]), state(unknown[0]), samples);
        $display("netlist unknown outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
