// VANTH track-and-hold model
`timescale 1ps / 1fs

module vanth_th #(
  // follower, per half, in the pin's excursion from VCM
  parameter real VCM = 0.37,
  parameter real A0 = 1.0,
  parameter real A1 = 0.95,
  parameter real A2 = 0.0,
  parameter real A3 = 0.0,

  // tracking pole, s
  parameter real TAU = 1.0e-9,

  // core third-order terms on the tracked excursion and its first two derivatives,
  // /V^2, s/V^2 and s^2/V^2
  parameter real P3 = 0.0,
  parameter real Q3 = 0.0,
  parameter real R3 = 0.0,

  // core term on the change of slope since the previous sample, s/V^2
  parameter real M3 = 0.0,

  // core terms on the magnitude of the excursion, s/V and s^2/V
  parameter real Q2 = 0.0,
  parameter real R2 = 0.0,

  // pedestal per half
  parameter real PED_OFFSET = 0.0,
  parameter real PED_GAIN = 0.0,

  // differential noise of a held sample, V rms
  parameter real NOISE_RMS = 0.0,
  parameter integer SEED = 1
) (
  input  real  vinp,
  input  real  vinn,
  input  logic clk,
  output real  outp,
  output real  outn
);

  real track_p, track_n;
  real follow_p, follow_n;
  real rate_p, rate_n;
  real memory_p, memory_n;
  real last, last_input;
  logic tracking;
  integer seed;

  // s = A0 + A1 u + A2 u^2 + A3 u^3
  function automatic real follower(input real vin);
    real u;
    u = vin - VCM;
    return A0 + u * (A1 + u * (A2 + u * A3));
  endfunction

  // e = w^2 (P3 w + Q3 w' + R3 w'' + M3 (w'1 - w')) + |w| (Q2 w' + R2 w''), where the
  // pole gives w' = (s - y) / TAU and w'' = (s' - w') / TAU, and w'1 is w' at the
  // previous falling edge of clk
  function automatic real core(input real track, input real follow, input real rate,
                               input real memory);
    real w, slope, bend;
    w = track - A0;
    slope = (follow - track) / TAU;
    bend = (rate - slope) / TAU;
    return w * w * (P3 * w + Q3 * slope + R3 * bend + M3 * (memory - slope))
           + (w < 0.0 ? -w : w) * (Q2 * slope + R2 * bend);
  endfunction

  function automatic real held(input real track, input real follow, input real rate,
                               input real memory, input real noise);
    real sampled;
    sampled = track + core(track, follow, rate, memory);
    return sampled + PED_OFFSET + PED_GAIN * (sampled - A0) + noise;
  endfunction

  // Box-Muller on two uniform draws in (0, 1)
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  initial begin
    seed = SEED;
    last = 0.0;
    last_input = 0.0;
    rate_p = 0.0;
    rate_n = 0.0;
    memory_p = 0.0;
    memory_n = 0.0;
    tracking = 1'b0;
    track_p = A0;
    track_n = A0;
    follow_p = A0;
    follow_n = A0;
    outp = A0;
    outn = A0;
  end

  // Advance the pole exactly over each interval in which the follower held its value.
  // The follower's slope s' is taken from its last two values, so drive the pins at a
  // regular step well below the tracking time constant.
  always @(vinp, vinn, clk) begin
    real now, decay, sigma, next_p, next_n;
    now = $realtime * 1.0e-12;
    if (tracking) begin
      decay = $exp(-(now - last) / TAU);
      track_p = follow_p + (track_p - follow_p) * decay;
      track_n = follow_n + (track_n - follow_n) * decay;
    end
    last = now;

    // sample on the falling edge, before the new input is seen
    if (tracking && clk !== 1'b1) begin
      sigma = NOISE_RMS / $sqrt(2.0);
      outp = held(track_p, follow_p, rate_p, memory_p, sigma > 0.0 ? sigma * gauss() : 0.0);
      outn = held(track_n, follow_n, rate_n, memory_n, sigma > 0.0 ? sigma * gauss() : 0.0);
      memory_p = (follow_p - track_p) / TAU;
      memory_n = (follow_n - track_n) / TAU;
    end
    tracking = (clk === 1'b1);

    // update the follower and its slope on an input change
    next_p = follower(vinp);
    next_n = follower(vinn);
    if (next_p != follow_p || next_n != follow_n) begin
      if (now > last_input) begin
        rate_p = (next_p - follow_p) / (now - last_input);
        rate_n = (next_n - follow_n) / (now - last_input);
      end
      last_input = now;
      follow_p = next_p;
      follow_n = next_n;
    end
    if (tracking) begin
      outp = track_p + core(track_p, follow_p, rate_p, memory_p);
      outn = track_n + core(track_n, follow_n, rate_n, memory_n);
    end
  end

endmodule
