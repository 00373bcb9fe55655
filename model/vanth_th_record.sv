// VANTH model record
`timescale 1ps / 1fs

module vanth_th_record #(
  parameter real VCM = 0.37,
  parameter real A0 = 1.0,
  parameter real A1 = 0.95,
  parameter real A2 = 0.0,
  parameter real A3 = 0.0,
  parameter real TAU = 1.0e-9,
  parameter real P3 = 0.0,
  parameter real Q3 = 0.0,
  parameter real R3 = 0.0,
  parameter real M3 = 0.0,
  parameter real Q2 = 0.0,
  parameter real R2 = 0.0,
  parameter real PED_OFFSET = 0.0,
  parameter real PED_GAIN = 0.0,
  parameter real NOISE_RMS = 0.0,
  parameter integer SEED = 1
);

  localparam real PI = 3.14159265358979;

  real vinp, vinn, outp, outn;
  real freq, amp, phase;
  integer count, skip, step_ps;
  integer sample = 0;
  logic clk;

  vanth_th #(.VCM(VCM), .A0(A0), .A1(A1), .A2(A2), .A3(A3), .TAU(TAU), .P3(P3), .Q3(Q3), .R3(R3),
             .M3(M3), .Q2(Q2), .R2(R2),
             .PED_OFFSET(PED_OFFSET), .PED_GAIN(PED_GAIN), .NOISE_RMS(NOISE_RMS), .SEED(SEED))
    dut (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(outp), .outn(outn));

  initial begin
    if (!$value$plusargs("freq=%f", freq) || !$value$plusargs("amp=%f", amp)
        || !$value$plusargs("count=%d", count)) begin
      $fatal(1, "vanth_th_record: +freq, +amp and +count are required");
    end
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    if (!$value$plusargs("skip=%d", skip)) skip = 4;
    if (!$value$plusargs("step_ps=%d", step_ps)) step_ps = 50;
    $display("record: %0d samples of %.6g Hz, %.6g V per pin, %0d ps input steps",
             count, freq, amp, step_ps);
  end

  // Drive the pins half a step off the clock's grid.
  initial begin
    real t;
    #1;
    #(step_ps / 2 - 1);
    forever begin
      t = $realtime * 1.0e-12;
      vinp = VCM + amp * $sin(2.0 * PI * freq * t + phase);
      vinn = VCM - amp * $sin(2.0 * PI * freq * t + phase);
      #(step_ps);
    end
  end

  // 20 MHz, 22 ns high, first rising edge at 5 ns
  initial begin
    clk = 1'b0;
    #5000;
    forever begin
      clk = 1'b1;
      #22000;
      clk = 1'b0;
      #28000;
    end
  end

  // Print each held sample 1 ns before clk rises.
  always begin
    #4000;
    forever begin
      if (sample >= skip) $display("held %0d %.12e", sample - skip, outp - outn);
      sample++;
      if (sample == skip + count) $finish;
      #50000;
    end
  end

endmodule
