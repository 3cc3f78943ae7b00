// korlin-boost model burst-train testbench
`timescale 1ns/1ps

module tb_bursts;

  logic clk;
  logic en;
  logic trip;
  real vout;
  real first_ns = 200.0;
  real burst_ns = 5000.0;
  real gap_ns = 5000.0;
  int bursts = 100;
  int probe;
  string wave_file = "model_bursts.txt";

  korlin_boost_model dut (.clk(clk), .en(en), .pump_en(en), .trip(trip), .vout(vout));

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

  // EN pulses, one a conversion burst
  initial begin
    en = 1'b0;
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("burst_ns=%f", burst_ns));
    void'($value$plusargs("gap_ns=%f", gap_ns));
    void'($value$plusargs("bursts=%d", bursts));
    void'($value$plusargs("wave=%s", wave_file));
    probe = $fopen(wave_file, "w");
    if (probe == 0) begin
      $display("tb_bursts: cannot open %s", wave_file);
      $fatal(1);
    end
    $fdisplay(probe, "time vout trip en");
    #(first_ns);
    repeat (bursts) begin
      en = 1'b1;
      #(burst_ns);
      en = 1'b0;
      #(gap_ns);
    end
    $fclose(probe);
    $display("tb_bursts: %0d bursts done", bursts);
    $finish;
  end

  // write VOUT, TRIP and EN every nanosecond
  always #1 $fdisplay(probe, "%.9e %.6f %0d %0d", $realtime * 1e-9, vout, trip, en);

endmodule
