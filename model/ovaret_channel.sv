// Ovaret channel model

`timescale 1ns / 1ps

module ovaret_channel #(
  parameter real STEP = 1e-6
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ack,
  input  real  iph,
  output logic req,
  output logic spike,
  output logic reset,
  output real  irect,
  output real  membrane
);

  localparam real NS = 1e-9;
  localparam int  NAMES = 13;

  // Parameters from the file
  real pr_tau_1n;
  real hp_tau;
  real hp_gain;
  real hp_rest;
  real lp_gain;
  real lp_tau_c;
  real lp_tau_s;
  real lp_weight;
  real rect_gain;
  real rect_rest;
  real nrn_tau;
  real nrn_threshold;
  real nrn_refractory;

  // Analog state
  real p;
  real h;
  real i_t;
  real centre;
  real i_c;
  real surround;
  real i_s;
  real iopl;
  real reset_rise;
  logic held;

  aer_handshake controller (
    .clk   (clk),
    .rst_n (rst_n),
    .spike (spike),
    .ack   (ack),
    .req   (req),
    .reset (reset)
  );

  function automatic string parameter_name(input int index);
    case (index)
      0:  return "pr_tau_1n";
      1:  return "hp_tau";
      2:  return "hp_gain";
      3:  return "hp_rest";
      4:  return "lp_gain";
      5:  return "lp_tau_c";
      6:  return "lp_tau_s";
      7:  return "lp_weight";
      8:  return "rect_gain";
      9:  return "rect_rest";
      10: return "nrn_tau";
      11: return "nrn_threshold";
      12: return "nrn_refractory";
      default: return "";
    endcase
  endfunction

  // Accept a plain decimal number with an optional exponent
  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Read and check the parameter file
  task automatic read_parameters();
    string path;
    string line;
    string name;
    string text;
    string extra;
    real   values[NAMES];
    bit    seen[NAMES];
    int    file;
    int    number;
    int    fields;
    int    index;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ovaret_channel: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ovaret_channel: cannot open %s", path);

    for (int k = 0; k < NAMES; k++)
      seen[k] = 0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected a name and a value", path, number);

      index = -1;
      for (int k = 0; k < NAMES; k++)
        if (name == parameter_name(k))
          index = k;
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "%s:%0d: %s given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "%s:%0d: %s has the value '%s', which is not a number", path, number, name, text);
      seen[index] = 1;
      values[index] = text.atoreal();
    end
    $fclose(file);

    for (int k = 0; k < NAMES; k++)
      if (!seen[k])
        $fatal(1, "%s: no value for %s", path, parameter_name(k));

    pr_tau_1n      = values[0];
    hp_tau         = values[1];
    hp_gain        = values[2];
    hp_rest        = values[3];
    lp_gain        = values[4];
    lp_tau_c       = values[5];
    lp_tau_s       = values[6];
    lp_weight      = values[7];
    rect_gain      = values[8];
    rect_rest      = values[9];
    nrn_tau        = values[10];
    nrn_threshold  = values[11];
    nrn_refractory = values[12];

    // Check the ranges
    if (pr_tau_1n <= 0.0 || hp_tau <= 0.0 || lp_tau_c <= 0.0 || lp_tau_s <= 0.0 || nrn_tau <= 0.0)
      $fatal(1, "%s: every time constant must be positive", path);
    if (hp_gain <= 0.0 || hp_rest <= 0.0 || lp_gain <= 0.0 || nrn_threshold <= 0.0)
      $fatal(1, "%s: hp_gain, hp_rest, lp_gain and nrn_threshold must be positive", path);
    if (lp_weight < 0.0 || rect_gain < 0.0 || rect_rest < 0.0 || nrn_refractory < 0.0)
      $fatal(1, "%s: lp_weight, rect_gain, rect_rest and nrn_refractory must not be negative", path);
  endtask

  function automatic real lowpass(input real state, input real target, input real tau);
    return target + (state - target) * $exp(-STEP / tau);
  endfunction

  // Settle every stage at the present light
  task automatic settle();
    if (!(iph > 0.0))
      $fatal(1, "ovaret_channel: iph is %g A at time 0; drive it positive from time 0", iph);
    p        = iph;
    h        = iph;
    i_t      = hp_rest;
    centre   = i_t;
    i_c      = lp_gain * centre;
    surround = i_c;
    i_s      = lp_weight * surround;
    iopl     = i_c - i_s;
    irect    = rect_gain * (iopl < 0.0 ? -iopl : iopl) + rect_rest;
    membrane = irect;
    spike    = 1'b0;
  endtask

  // Advance every stage by one step
  task automatic advance();
    real now;
    now = $realtime * NS;

    if (!(iph > 0.0))
      $fatal(1, "ovaret_channel: iph is %g A at %g s; it must stay positive", iph, now);

    // Photoreceptor
    p = lowpass(p, iph, pr_tau_1n * 1e-9 / p);

    // Highpass
    h   = lowpass(h, p, hp_tau);
    i_t = hp_rest * (p / h) ** hp_gain;

    // Centre
    centre = lowpass(centre, i_t, lp_tau_c);
    i_c    = lp_gain * centre;

    // Surround
    surround = lowpass(surround, i_c, lp_tau_s);
    i_s      = lp_weight * surround;

    // Subtraction
    iopl = i_c - i_s;

    // Rectifier
    irect = rect_gain * (iopl < 0.0 ? -iopl : iopl) + rect_rest;

    // Membrane
    // An unknown reset, as before the controller's own reset has acted,
    // holds the membrane like a high one.
    held = reset !== 1'b0 || now - reset_rise < nrn_refractory;
    if (held)
      membrane = 0.0;
    else
      membrane = lowpass(membrane, irect, nrn_tau);

    // Comparator
    if (reset !== 1'b0)
      spike = 1'b0;
    else if (membrane >= nrn_threshold)
      spike = 1'b1;
  endtask

  // Note the rise of the controller's reset
  always @(posedge reset)
    reset_rise = $realtime * NS;

  // Integrate
  // The first step waits one delta so that a bench can drive iph at time 0
  // in any order with this block.
  initial begin
    reset_rise = 0.0;
    read_parameters();
    #0 settle();
    forever begin
      #(STEP / NS);
      advance();
    end
  end

endmodule
