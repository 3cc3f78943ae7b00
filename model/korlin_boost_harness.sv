// korlin-boost model harness
`timescale 1ns/1ps

module korlin_boost_harness #(
    parameter string WAVE = "model.txt"
) (
    input  logic en,
    output logic trip,
    output real  vout
);

  logic clk;
  logic boost;
  logic trip_last = 1'b0;
  logic tripped = 1'b0;
  int probe;
  string wave_file = WAVE;

  korlin_boost_model dut (.clk(clk), .en(en), .pump_en(en), .boost(boost), .trip(trip), .vout(vout));

  // BOOST from EN to the first trip, TRIP high on two rising edges in a row
  /* verilator lint_off SYNCASYNCNET */
  always @(posedge clk or negedge en) begin
    if (!en) begin
      trip_last <= 1'b0;
      tripped <= 1'b0;
    end else begin
      trip_last <= trip;
      if (trip && trip_last) tripped <= 1'b1;
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  assign boost = en && !tripped;

  // 20 MHz clock, rising at 10 ns
  initial begin
    clk = 1'b0;
    #10;
    forever begin
      clk = 1'b1;
      #25;
      clk = 1'b0;
      #25;
    end
  end

  // open the waveform file, named by +wave
  initial begin
    void'($value$plusargs("wave=%s", wave_file));
    probe = $fopen(wave_file, "w");
    if (probe == 0) begin
      $display("korlin_boost_harness: cannot open %s", wave_file);
      $fatal(1);
    end
    $fdisplay(probe, "time vout trip en");
  end

  // write VOUT, TRIP and EN every nanosecond until closed
  always #1 if (probe != 0) $fdisplay(probe, "%.9e %.6f %0d %0d", $realtime * 1e-9, vout, trip, en);

  // The testbenches call close_wave before $finish, because Verilator would otherwise
  // write one more sample at the stop time than Icarus does.
  task automatic close_wave();
    if (probe != 0) $fclose(probe);
    probe = 0;
  endtask

endmodule
