// Two-tone testbench of the Viomix baseband model, writing a wrdata table of one row a step.
`timescale 1ns / 1ps

module viomix_model_tb;

  localparam real PI = 3.14159265358979323846;

  // STIMULUS
  real step;                         // s
  real source_to_pin;
  real f1, f2;                       // Hz from the LO
  real emf1, emf2;                   // peak EMF of each tone (V)
  real stop;                         // s
  real omega1, omega2;               // rad/s
  logic [2:0] att_n;                 // {ATT3_N, ATT2_N, ATT1_N}
  string output_name;

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "viomix_model_tb: no plusarg +%s", name);
    return value;
  endfunction

  // MODEL
  logic clk = 1'b0;
  logic reset = 1'b1;
  real emf_i, emf_q;
  real ifp, ifn;
  logic code_legal;

  viomix_model model (
    .clk(clk),
    .reset(reset),
    .att_n(att_n),
    .emf_i(emf_i),
    .emf_q(emf_q),
    .ifp(ifp),
    .ifn(ifn),
    .code_legal(code_legal)
  );

  // RUN
  integer file;
  integer steps;
  real time_s;

  initial begin
    step = plusarg("step");
    source_to_pin = plusarg("source_to_pin");
    f1 = plusarg("f1");
    f2 = plusarg("f2");
    emf1 = plusarg("emf1");
    emf2 = plusarg("emf2");
    stop = plusarg("stop");
    if (!$value$plusargs("att_n=%b", att_n))
      $fatal(1, "viomix_model_tb: no plusarg +att_n");
    if (!$value$plusargs("output=%s", output_name))
      $fatal(1, "viomix_model_tb: no plusarg +output");
    if (!(step > 0.0 && stop >= 0.0))
      $fatal(1, "viomix_model_tb: step %g s and stop %g s do not make a run", step, stop);
    steps = $rtoi(stop / step + 0.5);
    omega1 = 2.0 * PI * f1;
    omega2 = 2.0 * PI * f2;

    file = $fopen(output_name, "w");
    if (file == 0)
      $fatal(1, "viomix_model_tb: cannot open %s", output_name);
    $fwrite(file, "time v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)\n");

    // One clock edge in reset seeds the noise generator and clears the pole.
    emf_i = 0.0;
    emf_q = 0.0;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    reset = 1'b0;

    // Each tone is sin(2 pi (LO + f) t), as the transistor benches start their RF sources, so
    // its envelope is -j exp(j 2 pi f t).
    //
    // Each row is written after the inputs of its step have settled and before the edge
    // that moves the model on to the next step.
    for (int n = 0; n <= steps; n++) begin
      time_s = n * step;
      emf_i = emf1 * $sin(omega1 * time_s) + emf2 * $sin(omega2 * time_s);
      emf_q = -emf1 * $cos(omega1 * time_s) - emf2 * $cos(omega2 * time_s);
      #1;
      $fwrite(file, "%.12e %.12e %.12e %.12e %.12e %.12e %.12e\n", time_s, ifp, ifn,
              source_to_pin * emf_i / 2.0, -source_to_pin * emf_i / 2.0, emf_i / 2.0, -emf_i / 2.0);
      clk = 1'b1;
      #1 clk = 1'b0;
    end

    $fclose(file);
    $display("code_legal = %0d", code_legal);
    $display("rows = %0d", steps + 1);
    $finish;
  end

endmodule
