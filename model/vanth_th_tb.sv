// VANTH model testbench
`timescale 1ps / 1fs

module vanth_th_tb;

  localparam real VCM = 0.37;
  localparam real AMP = 0.25;
  localparam real FS = 20.0e6;
  localparam integer COUNT = 64;
  localparam integer BIN = 31;
  localparam real FREQ = BIN * FS / COUNT;
  localparam real PI = 3.14159265358979;
  localparam real K3 = -0.2;
  localparam real Q3 = 2.0e-9;
  localparam real R3 = 1.0e-17;
  localparam real M3 = 2.0e-9;
  localparam real Q2 = 2.0e-10;
  localparam real R2 = 5.0e-18;
  localparam real PERIOD = 50.0e-9;
  localparam real POLE = 1.0 + (2.0 * PI * FREQ * 1.0e-9) ** 2;

  real vinp, vinn;
  logic clk;
  real ideal_p, ideal_n, cubic_p, cubic_n, slope_p, slope_n, bend_p, bend_n, broken_p, broken_n;
  real memory_p, memory_n, magnitude_slope_p, magnitude_slope_n, magnitude_bend_p, magnitude_bend_n;
  real pin_at_fall, held_ideal, held_cubic[COUNT], held_slope[COUNT], held_bend[COUNT];
  real held_memory[COUNT], held_magnitude_slope[COUNT], held_magnitude_bend[COUNT];
  integer errors = 0;
  integer sample = -4;

  // linear and noiseless, with a pole far above the clock
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-15))
    ideal (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(ideal_p), .outn(ideal_n));

  // one known third-order coefficient in the follower
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .A3(K3), .TAU(1.0e-15))
    cubic (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(cubic_p), .outn(cubic_n));

  // one known slope-dependent term in the core
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-9), .Q3(Q3))
    slope (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(slope_p), .outn(slope_n));

  // one known term on the second derivative in the core
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-9), .R3(R3))
    bend (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(bend_p), .outn(bend_n));

  // one known term on the change of slope since the previous sample
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-9), .M3(M3))
    memory (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(memory_p), .outn(memory_n));

  // one known slope term on the magnitude of the excursion
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-9), .Q2(Q2))
    magnitude_slope (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(magnitude_slope_p),
                     .outn(magnitude_slope_n));

  // one known second-derivative term on the magnitude of the excursion
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .TAU(1.0e-9), .R2(R2))
    magnitude_bend (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(magnitude_bend_p),
                    .outn(magnitude_bend_n));

  // an overflowing coefficient, which the finite check must catch
  vanth_th #(.VCM(VCM), .A0(VCM), .A1(1.0), .A3(1.0e308 * 10.0), .TAU(1.0e-15))
    broken (.vinp(vinp), .vinn(vinn), .clk(clk), .outp(broken_p), .outn(broken_n));

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // Take the DFT magnitude of a held record at the harmonic's folded bin.
  function automatic real harmonic(input integer record, input integer order);
    real re, im, value;
    integer n, index;
    index = (order * BIN) % COUNT;
    re = 0.0;
    im = 0.0;
    for (n = 0; n < COUNT; n++) begin
      case (record)
        0: value = held_cubic[n];
        1: value = held_slope[n];
        2: value = held_bend[n];
        3: value = held_memory[n];
        4: value = held_magnitude_slope[n];
        default: value = held_magnitude_bend[n];
      endcase
      re += value * $cos(2.0 * PI * index * n / COUNT);
      im += value * $sin(2.0 * PI * index * n / COUNT);
    end
    return $sqrt(re * re + im * im) * 2.0 / COUNT;
  endfunction

  function automatic real dbc(input integer record);
    return 20.0 * $log10(harmonic(record, 3) / harmonic(record, 1));
  endfunction

  // Drive the pins on a 10 ps grid offset by 5 ps, so that no update meets a clock edge.
  initial begin
    real t;
    forever begin
      #5;
      t = $realtime * 1.0e-12;
      vinp = VCM + AMP * $sin(2.0 * PI * FREQ * t);
      vinn = VCM - AMP * $sin(2.0 * PI * FREQ * t);
      #5;
    end
  end

  // 20 MHz clock, high for 22 ns, first rising edge at 5 ns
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

  always @(negedge clk) pin_at_fall = vinp - vinn;

  // Read every output 1 ns before clk rises.
  always @(posedge clk) begin
    if (sample >= 0 && sample < COUNT) begin
      held_ideal = ideal_p - ideal_n;
      held_cubic[sample] = cubic_p - cubic_n;
      held_slope[sample] = slope_p - slope_n;
      held_bend[sample] = bend_p - bend_n;
      held_memory[sample] = memory_p - memory_n;
      held_magnitude_slope[sample] = magnitude_slope_p - magnitude_slope_n;
      held_magnitude_bend[sample] = magnitude_bend_p - magnitude_bend_n;
      if (!finite(ideal_p) || !finite(ideal_n) || !finite(cubic_p) || !finite(cubic_n)
          || !finite(slope_p) || !finite(slope_n) || !finite(bend_p) || !finite(bend_n)
          || !finite(memory_p) || !finite(memory_n) || !finite(magnitude_slope_p)
          || !finite(magnitude_slope_n) || !finite(magnitude_bend_p) || !finite(magnitude_bend_n)) begin
        $display("FAIL sample %0d: a model output is not finite", sample);
        errors++;
      end
      if ($abs(held_ideal - pin_at_fall) > 1.0e-9) begin
        $display("FAIL sample %0d: held %.9f V against %.9f V at the sampling instant",
                 sample, held_ideal, pin_at_fall);
        errors++;
      end
    end
    sample++;
  end

  initial begin
    real expected, measured;
    wait (sample == COUNT);
    #1;

    // check the held samples against the pins
    $display("held samples: %0d compared with the pins at the falling edges", COUNT);

    // check the cubic against its textbook level, a3 A^3 / 4 over a1 A + 3 a3 A^3 / 4
    expected = 20.0 * $log10($abs(K3 * AMP ** 3 / 4.0) / (AMP + 3.0 * K3 * AMP ** 3 / 4.0));
    measured = dbc(0);
    $display("third harmonic of a3 = %.2f /V^2: %.4f dBc, textbook %.4f dBc", K3, measured, expected);
    if ($abs(measured - expected) > 0.01) begin
      $display("FAIL third harmonic of the cubic is %.4f dB off", measured - expected);
      errors++;
    end

    // check the slope term against Q3 w A^2 / 4, at the amplitude behind the 1 ns pole
    expected = 20.0 * $log10(Q3 * 2.0 * PI * FREQ * AMP ** 2 / 4.0 / POLE);
    measured = dbc(1);
    $display("third harmonic of Q3 = %.1e s/V^2: %.4f dBc, textbook %.4f dBc", Q3, measured, expected);
    if ($abs(measured - expected) > 0.05) begin
      $display("FAIL third harmonic of the slope term is %.4f dB off", measured - expected);
      errors++;
    end

    // check the term on the second derivative against R3 w^2 A^2 / 4
    expected = 20.0 * $log10(R3 * (2.0 * PI * FREQ) ** 2 * AMP ** 2 / 4.0 / POLE);
    measured = dbc(2);
    $display("third harmonic of R3 = %.1e s^2/V^2: %.4f dBc, textbook %.4f dBc", R3, measured, expected);
    if ($abs(measured - expected) > 0.05) begin
      $display("FAIL third harmonic of the second-derivative term is %.4f dB off", measured - expected);
      errors++;
    end

    // The previous sample's slope enters as w' delayed by one clock period, so the
    // term's phasor is M3 j w (exp(-j w PERIOD) - 1) A^2 / 4.
    expected = 20.0 * $log10(M3 * 2.0 * PI * FREQ * 2.0 * $abs($sin(PI * FREQ * PERIOD))
                             * AMP ** 2 / 4.0 / POLE);
    measured = dbc(3);
    $display("third harmonic of M3 = %.1e s/V^2: %.4f dBc, textbook %.4f dBc", M3, measured, expected);
    if ($abs(measured - expected) > 0.05) begin
      $display("FAIL third harmonic of the memory term is %.4f dB off", measured - expected);
      errors++;
    end

    // check |w| w' against 4 Q2 w A / (5 pi), whose level grows as the amplitude
    expected = 20.0 * $log10(4.0 * Q2 * 2.0 * PI * FREQ * AMP / $sqrt(POLE) / (5.0 * PI));
    measured = dbc(4);
    $display("third harmonic of Q2 = %.1e s/V: %.4f dBc, textbook %.4f dBc", Q2, measured, expected);
    if ($abs(measured - expected) > 0.05) begin
      $display("FAIL third harmonic of the magnitude slope term is %.4f dB off", measured - expected);
      errors++;
    end

    // check |w| w'' against 8 R2 w^2 A / (15 pi)
    expected = 20.0 * $log10(8.0 * R2 * (2.0 * PI * FREQ) ** 2 * AMP / $sqrt(POLE) / (15.0 * PI));
    measured = dbc(5);
    $display("third harmonic of R2 = %.1e s^2/V: %.4f dBc, textbook %.4f dBc", R2, measured, expected);
    if ($abs(measured - expected) > 0.05) begin
      $display("FAIL third harmonic of the magnitude second-derivative term is %.4f dB off",
               measured - expected);
      errors++;
    end

    // check that the finite check catches the overflowing model
    if (finite(broken_p) || finite(broken_n)) begin
      $display("FAIL an infinite coefficient gave a finite output, %g V", broken_p - broken_n);
      errors++;
    end else begin
      $display("non-finite output of the overflowing model was caught");
    end

    if (errors > 0) $fatal(1, "vanth_th_tb: %0d checks failed", errors);
    $display("vanth_th_tb: PASS");
    $finish;
  end

endmodule
