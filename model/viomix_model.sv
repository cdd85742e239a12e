// Baseband model of the Viomix mixer from the source EMF envelope to the IF outputs.
`timescale 1ns / 1ps

module viomix_model (
  input  logic       clk,
  input  logic       reset,          // loads the noise seed and clears the output pole
  input  logic [2:0] att_n,          // {ATT3_N, ATT2_N, ATT1_N}, active low
  input  real        emf_i,          // source EMF envelope, real part (V)
  input  real        emf_q,          // source EMF envelope, imaginary part (V)
  output real        ifp,
  output real        ifn,
  output logic       code_legal
);

  localparam real PI = 3.14159265358979323846;
  localparam real UNIT_53 = 1.0 / 9007199254740992.0;  // 2^-53

  // PARAMETERS
  real step;
  real source_to_gate;
  real gm1, gm3, gm5;
  real emitter_loss;
  real conversion, conversion_phase;
  real im2_cm;
  real leakage_input, delay_input;
  real leakage_output_0, leakage_output_1, leakage_output_2, leakage_output_3;
  real delay_output_0, delay_output_1, delay_output_2, delay_output_3;
  real resistance_0, resistance_1, resistance_2, resistance_3;
  real pole_0, pole_1, pole_2, pole_3;
  real limit3, limit5, limit_max;
  real window_i_0, window_i_1, window_i_2, window_i_3;
  real window_q_0, window_q_1, window_q_2, window_q_3;
  real cm_output, cm_transimpedance, cm_low;
  real noise_density;
  logic [31:0] noise_seed;

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "viomix_model: no plusarg +%s", name);
    return value;
  endfunction

  initial begin
    step = plusarg("step");
    source_to_gate = plusarg("source_to_gate");
    gm1 = plusarg("gm1");
    gm3 = plusarg("gm3");
    gm5 = plusarg("gm5");
    emitter_loss = plusarg("emitter_loss");
    conversion = plusarg("conversion");
    conversion_phase = plusarg("conversion_phase");
    im2_cm = plusarg("im2_cm");
    leakage_input = plusarg("leakage_input");
    delay_input = plusarg("delay_input");
    leakage_output_0 = plusarg("leakage_output_0");
    leakage_output_1 = plusarg("leakage_output_1");
    leakage_output_2 = plusarg("leakage_output_2");
    leakage_output_3 = plusarg("leakage_output_3");
    delay_output_0 = plusarg("delay_output_0");
    delay_output_1 = plusarg("delay_output_1");
    delay_output_2 = plusarg("delay_output_2");
    delay_output_3 = plusarg("delay_output_3");
    resistance_0 = plusarg("resistance_0");
    resistance_1 = plusarg("resistance_1");
    resistance_2 = plusarg("resistance_2");
    resistance_3 = plusarg("resistance_3");
    pole_0 = plusarg("pole_0");
    pole_1 = plusarg("pole_1");
    pole_2 = plusarg("pole_2");
    pole_3 = plusarg("pole_3");
    limit3 = plusarg("limit3");
    limit5 = plusarg("limit5");
    limit_max = plusarg("limit_max");
    window_i_0 = plusarg("window_i_0");
    window_i_1 = plusarg("window_i_1");
    window_i_2 = plusarg("window_i_2");
    window_i_3 = plusarg("window_i_3");
    window_q_0 = plusarg("window_q_0");
    window_q_1 = plusarg("window_q_1");
    window_q_2 = plusarg("window_q_2");
    window_q_3 = plusarg("window_q_3");
    cm_output = plusarg("cm_output");
    cm_transimpedance = plusarg("cm_transimpedance");
    cm_low = plusarg("cm_low");
    noise_density = plusarg("noise_density");
    if (!$value$plusargs("noise_seed=%d", noise_seed))
      $fatal(1, "viomix_model: no plusarg +noise_seed");
  end

  // GAIN CODE
  // att_n[0] is ATT1_N, att_n[1] ATT2_N and att_n[2] ATT3_N. The pairs switch in cumulatively,
  // so any other code has no defined gain and the outputs are driven to 0.
  real resistance, pole, leakage_output, delay_output, window_i, window_q;

  always @* begin
    code_legal = 1'b1;
    case (att_n)
      3'b111: begin
        resistance = resistance_0; pole = pole_0;
        leakage_output = leakage_output_0; delay_output = delay_output_0;
        window_i = window_i_0; window_q = window_q_0;
      end
      3'b110: begin
        resistance = resistance_1; pole = pole_1;
        leakage_output = leakage_output_1; delay_output = delay_output_1;
        window_i = window_i_1; window_q = window_q_1;
      end
      3'b100: begin
        resistance = resistance_2; pole = pole_2;
        leakage_output = leakage_output_2; delay_output = delay_output_2;
        window_i = window_i_2; window_q = window_q_2;
      end
      3'b000: begin
        resistance = resistance_3; pole = pole_3;
        leakage_output = leakage_output_3; delay_output = delay_output_3;
        window_i = window_i_3; window_q = window_q_3;
      end
      default: begin
        code_legal = 1'b0;
        resistance = 0.0;
        pole = 0.0;
        leakage_output = 0.0;
        delay_output = 0.0;
        window_i = 0.0;
        window_q = 0.0;
      end
    endcase
  end

  // NOISE GENERATOR
  // xorshift64 draws two uniforms a step and Box-Muller turns them into one Gaussian sample
  // for each quadrature.
  logic [63:0] noise_state;
  logic [63:0] draw_radius, draw_angle;
  real uniform_radius, uniform_angle, radius, noise_i, noise_q;

  function automatic logic [63:0] xorshift(input logic [63:0] state);
    logic [63:0] next;
    next = state ^ (state << 13);
    next = next ^ (next >> 7);
    next = next ^ (next << 17);
    return next;
  endfunction

  // The seed goes through splitmix64 first, because xorshift keeps two nearby states close
  // for several draws.
  function automatic logic [63:0] scramble(input logic [31:0] seed);
    logic [63:0] mixed;
    mixed = {32'd0, seed} + 64'h9E37_79B9_7F4A_7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return (mixed == 64'd0) ? 64'h9E37_79B9_7F4A_7C15 : mixed;
  endfunction

  assign draw_radius = xorshift(noise_state);
  assign draw_angle = xorshift(draw_radius);
  assign uniform_radius = (real'(draw_radius >> 11) + 1.0) * UNIT_53;  // (0, 1], so the log is finite
  assign uniform_angle = real'(draw_angle >> 11) * UNIT_53;
  assign radius = noise_density / $sqrt(2.0 * step) * $sqrt(-2.0 * $ln(uniform_radius));
  assign noise_i = radius * $cos(2.0 * PI * uniform_angle);
  assign noise_q = radius * $sin(2.0 * PI * uniform_angle);

  // GATE ENVELOPE
  real x_i, x_q, p;

  assign x_i = source_to_gate * (emf_i + noise_i);
  assign x_q = source_to_gate * (emf_q + noise_q);
  assign p = x_i ** 2 + x_q ** 2;

  // TRANSCONDUCTOR AND DOWNCONVERSION
  // Constants go last in a product, because Verilator moves a constant factor to the front
  // and a product regrouped that way rounds unlike Icarus. The IF takes the part of the
  // quad current in phase with the fundamental of the quad's switching.
  real compression, i_rf_i, i_rf_q, i_if, i_if_q;

  assign compression = gm1 + gm3 * p * 0.75 + gm5 * p ** 2 * 0.625;
  assign i_rf_i = emitter_loss * compression * x_i;
  assign i_rf_q = emitter_loss * compression * x_q;
  assign i_if = conversion * ($cos(conversion_phase) * i_rf_i + $sin(conversion_phase) * i_rf_q);
  assign i_if_q = conversion * ($cos(conversion_phase) * i_rf_q - $sin(conversion_phase) * i_rf_i);

  // PAIR IM2 AND LEAKAGE
  // The input side is the pair and quad with the LO running, the output side the loaded output
  // network at the code. The part of each in quadrature is held as a delay on the slope of i_cm.
  real i_cm, i_cm_previous, i_cm_slope, i_out;

  assign i_cm = im2_cm * p / 2.0;
  assign i_cm_slope = (i_cm - i_cm_previous) / step;
  assign i_out = i_if + (leakage_input + leakage_output) * i_cm
                 + (delay_input + delay_output) * i_cm_slope;

  // OUTPUT POLE
  // pole * step is grouped for the same reason.
  // The quadrature output is the Hilbert pair of the IF, which the envelope gives for free.
  real alpha, v_lin, v_lin_previous, v_quad, v_quad_previous;

  assign alpha = 1.0 - $exp(-2.0 * PI * (pole * step));
  assign v_lin = v_lin_previous + alpha * (resistance * i_out - v_lin_previous);
  assign v_quad = v_quad_previous + alpha * (resistance * i_if_q - v_quad_previous);

  // OUTPUT LIMIT
  // window_i and window_q add the part of the fifth-order window product that a static
  // polynomial misses, as Re(window z |z|^4) of the analytic output z = v_held + j v_quad.
  real v_held, envelope4, v_diff;

  assign v_held = (v_lin > limit_max) ? limit_max : (v_lin < -limit_max) ? -limit_max : v_lin;
  assign envelope4 = (v_held ** 2 + v_quad ** 2) ** 2;
  assign v_diff = v_held + limit3 * v_held ** 3 + limit5 * v_held ** 5
                  + envelope4 * (window_i * v_held - window_q * v_quad);

  // COMMON MODE AND OUTPUTS
  real v_cm, v_plus, v_minus;

  assign v_cm = cm_output + cm_transimpedance * i_cm;
  assign v_plus = v_cm + v_diff / 2.0;
  assign v_minus = v_cm - v_diff / 2.0;
  assign ifp = !code_legal ? 0.0 : (v_plus > cm_low) ? v_plus : cm_low;
  assign ifn = !code_legal ? 0.0 : (v_minus > cm_low) ? v_minus : cm_low;

  // STATE
  always @(posedge clk) begin
    if (reset) begin
      noise_state <= scramble(noise_seed);
      v_lin_previous <= 0.0;
      v_quad_previous <= 0.0;
      i_cm_previous <= 0.0;
    end else begin
      noise_state <= draw_angle;
      v_lin_previous <= v_lin;
      v_quad_previous <= v_quad;
      i_cm_previous <= i_cm;
    end
  end

endmodule
