`timescale 1ns / 1ps

// Real-number model of sar_analog, with its logic ports and the differential input as two real
// ports (vinp and vinn, in volts about VCM). The bottom plates track the input and hold it when
// TRACK falls, the array and the calibration capacitors move the held difference, and the
// comparator decides on each rising clock edge while COMP_EN is high. Parameters come from the
// file named by +model_params (one "name value" a line, SI units), the noise from +model_seed.
module sar_analog_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       cal,
    input  logic       track,
    input  logic       comp_en,
    input  logic [8:0] up,
    input  logic [8:0] dn,
    input  logic [5:0] trim,
    input  real        vinp,
    input  real        vinn,
    output logic       comp
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real TwoPi = 6.283185307179586;
  localparam real DecisionDelay = 2.0;

  // parameters
  real vrefp, vrefn, temperature_k, tau_track, c_sample, attenuation;
  real weight[9];
  real offset[64];
  real half_step, noise_comparator, noise_aux, t_bias;

  integer seed = 1;

  // parameter file
  localparam int Names = 6 + 9 + 64 + 4;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "vrefp";
      1: return "vrefn";
      2: return "temperature_k";
      3: return "tau_track";
      4: return "c_sample";
      5: return "attenuation";
      79: return "half_step";
      80: return "noise_comparator";
      81: return "noise_aux";
      82: return "t_bias";
      default:
      if (index < 15) return $sformatf("weight%0d", index - 6);
      else return $sformatf("offset%0d", index - 15);
    endcase
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0: vrefp = value;
      1: vrefn = value;
      2: temperature_k = value;
      3: tau_track = value;
      4: c_sample = value;
      5: attenuation = value;
      79: half_step = value;
      80: noise_comparator = value;
      81: noise_aux = value;
      82: t_bias = value;
      default:
      if (index < 15) weight[index-6] = value;
      else offset[index-15] = value;
    endcase
  endtask

  task automatic set_nominal();
    vrefp = 1.3;
    vrefn = 0.5;
    temperature_k = 300.0;
    tau_track = 1.5e-9;
    c_sample = 4e-12;
    attenuation = 1.0;
    foreach (weight[k]) weight[k] = real'(1 << k) * (vrefp - vrefn) / 512.0;
    foreach (offset[k]) offset[k] = (real'(k) - 31.5) * 1.173e-3;
    half_step = 0.5865e-3;
    noise_comparator = 0.25e-3;
    noise_aux = 0.1e-3;
    t_bias = 0.5e-6;
  endtask

  // Every name must be given exactly once, so a file from an older bench cannot fall back to a
  // nominal value without notice.
  task automatic read_parameters(input string path);
    integer file;
    int line_number;
    int fields;
    int index;
    string line, name, extra;
    real value;
    bit given[Names];

    foreach (given[i]) given[i] = 1'b0;
    line_number = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_analog_model: cannot open parameter file %s", path);

    while ($fgets(line, file)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (fields != 2) $fatal(1, "sar_analog_model: %s line %0d does not read as a name and a number", path, line_number);

      index = -1;
      for (int i = 0; i < Names; i++) if (parameter_name(i) == name) index = i;
      if (index < 0) $fatal(1, "sar_analog_model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (given[index]) $fatal(1, "sar_analog_model: %s line %0d: %s given twice", path, line_number, name);
      given[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(file);

    for (int i = 0; i < Names; i++)
      if (!given[i]) $fatal(1, "sar_analog_model: %s has no value for %s", path, parameter_name(i));
  endtask

  string parameter_file;

  initial begin
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    if ($value$plusargs("model_params=%s", parameter_file)) read_parameters(parameter_file);
    else set_nominal();
  end

  // seeded noise
  function automatic real uniform();
    return (real'($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(TwoPi * uniform());
  endfunction

  // bottom-plate sampling
  real    bus = 0.0;
  real    bus_start = 0.0;
  real    held = 0.0;
  realtime track_rise = 0.0;

  always @(posedge track) begin
    track_rise = $realtime;
    bus_start  = bus;
  end

  always @(negedge track) begin
    real source, tracked_for;
    source = cal ? 0.0 : vinp - vinn;
    tracked_for = ($realtime - track_rise) * 1e-9;
    bus = source + (bus_start - source) * $exp(-tracked_for / tau_track);
    held = bus + $sqrt(2.0 * Boltzmann * temperature_k / c_sample) * gaussian();
  end

  // The array and the top plates are parked at VCM in power-down.
  always @(posedge pd) begin
    bus  = 0.0;
    held = 0.0;
  end

  // array, calibration capacitors and top-plate attenuation
  function automatic real comparator_input();
    real top;
    if (track) return 0.0;
    top = -held;
    for (int k = 0; k < 9; k++) top += (real'(up[k]) - real'(dn[k])) * weight[k];
    if (cal) top += half_step;
    return attenuation * top;
  endfunction

  // comparator
  function automatic logic decide(input real difference, input logic [5:0] code);
    real noise;
    noise = noise_comparator * gaussian() + noise_aux * gaussian();
    return difference + noise > offset[code];
  endfunction

  realtime pd_fall = 0.0;

  always @(negedge pd) pd_fall = $realtime;

  initial comp = 1'b0;

  always @(posedge clk)
    if (comp_en && !pd) begin
      logic decision;
      // Icarus 13 returns a stale $isunknown in an always block, so the reduction XOR finds X and Z.
      if ((^{cal, track, up, dn, trim}) === 1'bx) decision = 1'bx;
      else if (($realtime - pd_fall) * 1e-9 < t_bias) decision = uniform() < 0.5;
      else decision = decide(comparator_input(), trim);
      comp <= #(DecisionDelay) decision;
    end

endmodule
