`timescale 1ps / 1fs

// +rf_dbm is the available power of each tone. the run fails if the output is not finite
// or a line moves between the two read windows.
module tb_murmix;

  localparam real PI = 3.14159265358979;
  localparam real STEP_PS = 0.5;

  real rf_p, rf_n, lo_p, lo_n, if_p, if_n;
  logic [2:0] code;

  murmix #(.STEP_PS(STEP_PS)) dut (
      .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .code(code), .if_p(if_p), .if_n(if_n));

  real rf_hz, tone_hz, rf_dbm, emf, settle_ns, window_ns;
  real line_hz[4];
  real sum_cos[2][4], sum_sin[2][4];
  integer code_value, lines, samples[2];

  function automatic real amplitude(input integer window, input integer k);
    return 2 * $sqrt(sum_cos[window][k] ** 2 + sum_sin[window][k] ** 2) / samples[window];
  endfunction

  initial begin
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "no +code");
    if (!$value$plusargs("rf_hz=%f", rf_hz)) $fatal(1, "no +rf_hz");
    if (!$value$plusargs("rf_dbm=%f", rf_dbm)) $fatal(1, "no +rf_dbm");
    if (!$value$plusargs("window_ns=%f", window_ns)) $fatal(1, "no +window_ns");
    if (!$value$plusargs("settle_ns=%f", settle_ns)) $fatal(1, "no +settle_ns");
    if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 0;
    lines = 0;
    for (int k = 0; k < 4; k++) begin
      real hz;
      string name;
      name = $sformatf("line%0d_hz=%%f", k);
      if (lines == k && $value$plusargs(name, hz)) begin
        line_hz[k] = hz;
        lines = k + 1;
      end
    end
    if (lines == 0) $fatal(1, "no +line0_hz");
    code = code_value[2:0];

    // available power into 100 ohm differential
    emf = $sqrt(200 * 1e-3 * 10 ** (rf_dbm / 10));
    for (int w = 0; w < 2; w++) begin
      samples[w] = 0;
      for (int k = 0; k < 4; k++) begin
        sum_cos[w][k] = 0;
        sum_sin[w][k] = 0;
      end
    end
  end

  // sources and read windows on whole steps, half a step away from the model's own
  initial begin
    integer settle, window;
    #(STEP_PS / 2);
    settle = $rtoi(settle_ns * 1e3 / STEP_PS + 0.5);
    window = $rtoi(window_ns * 1e3 / STEP_PS + 0.5);
    for (int n = 0; n < settle + 2 * window; n++) begin
      real t, rf, vif;
      integer w;
      t = (n + 0.5) * STEP_PS * 1e-12;
      rf = emf * $sin(2 * PI * rf_hz * t);
      if (tone_hz > 0) rf += emf * $sin(2 * PI * tone_hz * t);
      rf_p = rf;
      rf_n = -rf;
      lo_p = dut.LO_VOLT / 2 * $sin(2 * PI * dut.LO_HZ * t);
      lo_n = -lo_p;

      vif = if_p - if_n;
      if (!(vif == vif) || vif > 1e3 || vif < -1e3) $fatal(1, "the if output is not finite at %g ns", t * 1e9);
      if (n >= settle) begin
        w = (n - settle) / window;
        samples[w]++;
        for (int k = 0; k < lines; k++) begin
          sum_cos[w][k] += vif * $cos(2 * PI * line_hz[k] * t);
          sum_sin[w][k] += vif * $sin(2 * PI * line_hz[k] * t);
        end
      end
      #(STEP_PS);
    end

    for (int k = 0; k < lines; k++) begin
      if (amplitude(1, k) > 1e-9 && (amplitude(0, k) / amplitude(1, k) > 1.001 || amplitude(1, k) / amplitude(0, k) > 1.001))
        $fatal(1, "the line at %g MHz moves %g dB between the windows", line_hz[k] / 1e6,
               20 * $log10(amplitude(1, k) / amplitude(0, k)));
      $display("line%0d = %.9e", k, amplitude(1, k));
    end
    $display("emf = %.9e", emf);
    $finish;
  end

endmodule
