// Elvaquad real-number model

`timescale 1ns / 100ps

module elvaquad_model (
  input  logic        clk,
  input  logic        soc,
  input  logic        s,
  input  logic        t,
  input  logic        eoc,
  input  logic [6:0]  bits,
  input  logic [6:0]  pos,
  input  logic [6:0]  neg,
  input  logic [6:0]  cal,
  input  logic [27:0] trim,
  input  logic [2:0]  kd,
  input  logic [2:0]  kb,
  input  logic        rst1,
  input  logic        rst2,
  input  logic        cal_pol,
  input  logic        hold_i,
  input  logic        smp,
  input  logic        az,
  input  logic        cmp_clk,
  input  logic        cmp_en,
  input  logic [11:0] offset,
  input  logic [1:0]  offset_pos,
  input  logic [1:0]  offset_neg,
  input  real         vin,
  output real         v1,
  output real         vout,
  output logic        cmp_out
);

  localparam int BRANCHES = 7;
  localparam int CODES = 16;

  // Branch order A C F1 F2 G H J: source 0 vin, 1 v1, 2 vout; destination integrator 0 or 1
  localparam logic [13:0] SOURCES = {2'd0, 2'd0, 2'd0, 2'd2, 2'd1, 2'd2, 2'd1};
  localparam logic [6:0] TARGETS = 7'b1101001;

  // Supply and reference
  real vref = 0.9;
  real vdd = 1.8;
  real vcal_high = 0.9;
  real vcal_low = -0.9;

  // Branch capacitors and plate parasitics
  real ca [BRANCHES];
  real cbt [BRANCHES][CODES];
  real pa1 [BRANCHES];
  real pa2 [BRANCHES];
  real pb1 [BRANCHES];
  real tie_keep [BRANCHES];
  real follow [BRANCHES];

  // Gain and fixed charge of each network at each input sign: index 0 positive, 1 negative
  real gain_pos [BRANCHES][2];
  real gain_neg [BRANCHES][2];
  real charge_pos [BRANCHES][2];
  real charge_neg [BRANCHES][2];

  // Integrators: array units, OTA, summing node
  real array_unit [2][4];
  real ota_gain [2];
  real ota_offset [2];
  real ota_gm [2];
  real ota_cc [2];
  real sum_cap [2];
  real out_high [2];
  real out_low [2];
  real eoc_time = 45e-9;

  // Offset trim charge per code (index 0 positive code, 1 negative) and at code zero
  real trim_step [2][2];
  real trim_zero [2];

  // I capacitor and comparator
  real ci = 1e-12;
  real cmp_offset = 0.0;

  // State, in volts from vref
  real va [BRANCHES];
  real vb [BRANCHES];
  real held_in [BRANCHES];
  real out_dev [2];
  real icap_plate;
  real held;

  // Defaults describe the ideal biquad
  initial begin
    for (int b = 0; b < BRANCHES; b++) begin
      ca[b] = 1e-12;
      for (int code = 0; code < CODES; code++)
        cbt[b][code] = 1e-12 + (code - 8) * 3e-15;
      pa1[b] = 0.0;
      pa2[b] = 0.0;
      pb1[b] = 0.0;
      tie_keep[b] = 0.0;
      follow[b] = 0.0;
      for (int sign = 0; sign < 2; sign++) begin
        gain_pos[b][sign] = 1.0;
        gain_neg[b][sign] = 1.0;
        charge_pos[b][sign] = 0.0;
        charge_neg[b][sign] = 0.0;
      end
      va[b] = 0.0;
      vb[b] = 0.0;
    end
    for (int i = 0; i < 2; i++) begin
      array_unit[i][0] = 1e-12;
      array_unit[i][1] = 2e-12;
      array_unit[i][2] = 4e-12;
      array_unit[i][3] = 8e-12;
      ota_gain[i] = 1e12;
      ota_offset[i] = 0.0;
      ota_gm[i] = 1.0;
      ota_cc[i] = 0.0;
      sum_cap[i] = 0.0;
      out_high[i] = 0.9;
      out_low[i] = -0.9;
      trim_step[i][0] = 0.0;
      trim_step[i][1] = 0.0;
      trim_zero[i] = 0.0;
      out_dev[i] = 0.0;
    end
    icap_plate = 0.0;
    held = 0.0;
    cmp_out = 1'b0;
  end

  // Parameters by name, "name i j value"
  // An if chain, because Icarus mis-evaluates a case statement on strings.
  task automatic set_param(input string name, input int i, input int j, input real value);
    if (name == "vref") vref = value;
    else if (name == "vdd") vdd = value;
    else if (name == "vcal_high") vcal_high = value;
    else if (name == "vcal_low") vcal_low = value;
    else if (name == "ca") ca[i] = value;
    else if (name == "cbt") cbt[i][j] = value;
    else if (name == "pa1") pa1[i] = value;
    else if (name == "pa2") pa2[i] = value;
    else if (name == "pb1") pb1[i] = value;
    else if (name == "tie_keep") tie_keep[i] = value;
    else if (name == "follow") follow[i] = value;
    else if (name == "gain_pos") gain_pos[i][j] = value;
    else if (name == "gain_neg") gain_neg[i][j] = value;
    else if (name == "charge_pos") charge_pos[i][j] = value;
    else if (name == "charge_neg") charge_neg[i][j] = value;
    else if (name == "array_unit") array_unit[i][j] = value;
    else if (name == "ota_gain") ota_gain[i] = value;
    else if (name == "ota_offset") ota_offset[i] = value;
    else if (name == "ota_gm") ota_gm[i] = value;
    else if (name == "ota_cc") ota_cc[i] = value;
    else if (name == "sum_cap") sum_cap[i] = value;
    else if (name == "out_high") out_high[i] = value;
    else if (name == "out_low") out_low[i] = value;
    else if (name == "eoc_time") eoc_time = value;
    else if (name == "trim_step") trim_step[i][j] = value;
    else if (name == "trim_zero") trim_zero[i] = value;
    else if (name == "ci") ci = value;
    else if (name == "cmp_offset") cmp_offset = value;
    else $fatal(1, "elvaquad_model: unknown parameter %s", name);
  endtask

  task automatic load_params(input string path);
    int file, count;
    string name;
    int i, j;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "elvaquad_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %d %f\n", name, i, j, value);
      if (count == 4) set_param(name, i, j, value);
      else if (count > 0) $fatal(1, "elvaquad_model: bad line in %s", path);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) begin
      #0 load_params(path);
    end
  end

  // Integrating capacitance for an array code
  function automatic real array_cap(input int integrator, input logic [2:0] code);
    array_cap = array_unit[integrator][0];
    for (int k = 0; k < 3; k++)
      if (code[k]) array_cap += array_unit[integrator][k + 1];
  endfunction

  // Branch input in volts from vref
  function automatic real branch_input(input int b);
    if (cal[b]) branch_input = cal_pol ? vcal_high : vcal_low;
    else if (SOURCES[2 * b +: 2] == 2'd0) branch_input = vin - vref;
    else if (SOURCES[2 * b +: 2] == 2'd1) branch_input = out_dev[0] + ota_offset[0];
    else branch_input = out_dev[1] + ota_offset[1];
  endfunction

  function automatic real c1b(input int b);
    c1b = cbt[b][trim[4 * b +: 4]];
  endfunction

  // Start of conversion: both plates tied to vref
  task automatic start_conversion(input int b);
    va[b] *= tie_keep[b];
    vb[b] *= tie_keep[b];
  endtask

  // Sample: a1 on the input or vref; negative network divides C1a and C1b in series
  // An input from an OTA in hold does not recover fully within S. The part left, follow, is
  // taken against the plate that the sample charges, b1 in the negative network and a1 in the
  // positive one; vcal is stiff and never follows.
  task automatic sample(input int b);
    real input_volts, node;
    input_volts = bits[b] ? held_in[b] : 0.0;
    if (bits[b] && !cal[b])
      input_volts += follow[b] * ((neg[b] ? vb[b] : va[b]) - input_volts);
    if (pos[b]) begin
      va[b] = bits[b] ? input_volts : va[b] * tie_keep[b];
    end else if (neg[b]) begin
      node = (ca[b] * (input_volts - va[b]) + (c1b(b) + pb1[b]) * vb[b])
             / (ca[b] + c1b(b) + pa2[b] + pb1[b]);
      va[b] = input_volts - node;
      vb[b] = node;
    end
  endtask

  // Transfer: positive network shares C1a with C1b, negative network discharges C1a
  task automatic transfer(input int b);
    real share;
    if (pos[b]) begin
      share = ((ca[b] + pa1[b]) * va[b] + (c1b(b) + pb1[b]) * vb[b])
              / (ca[b] + pa1[b] + c1b(b) + pb1[b]);
      va[b] = share;
      vb[b] = share;
    end else if (neg[b]) begin
      va[b] *= tie_keep[b];
    end
  endtask

  // Charge that raises the integrator output, from one branch's end of conversion
  function automatic real branch_charge(input int b, input real sum_volts);
    int sign;
    sign = vb[b] < 0.0 ? 1 : 0;
    if (pos[b])
      branch_charge = gain_pos[b][sign] * c1b(b) * vb[b] + charge_pos[b][sign] + c1b(b) * sum_volts;
    else
      branch_charge = -gain_neg[b][sign] * c1b(b) * vb[b] + charge_neg[b][sign] + c1b(b) * sum_volts;
  endfunction

  // End of conversion into both integrators
  // The summing node sits at the OTA offset less the output over the gain. Every active C1b
  // takes that voltage, and the part of the transfer that has not settled within the EOC window
  // stays on the plates and is lost at the next SOC.
  task automatic end_conversion();
    real charge [2];
    real dumped [2];
    real sum_volts [2];
    real cint, feedback, unsettled, magnitude;
    int code;
    for (int i = 0; i < 2; i++) begin
      charge[i] = 0.0;
      dumped[i] = 0.0;
      sum_volts[i] = ota_offset[i] - out_dev[i] / ota_gain[i];
    end
    for (int b = 0; b < BRANCHES; b++) begin
      if (pos[b] || neg[b]) begin
        charge[TARGETS[b]] += branch_charge(b, sum_volts[TARGETS[b]]);
        dumped[TARGETS[b]] += c1b(b);
      end
    end

    // Offset trims, sign and magnitude
    for (int i = 0; i < 2; i++) begin
      code = offset[6 * i +: 6];
      magnitude = code;
      if (offset_pos[i]) charge[i] += trim_step[i][0] * magnitude;
      else if (offset_neg[i]) charge[i] -= trim_step[i][1] * magnitude;
      if (offset_pos[i] || offset_neg[i]) charge[i] += trim_zero[i];
    end

    for (int i = 0; i < 2; i++) begin
      if (i == 0 ? rst1 : rst2) continue;
      cint = array_cap(i, i == 0 ? kd : kb);
      feedback = cint / (cint + sum_cap[i] + dumped[i]);
      unsettled = ota_cc[i] > 0.0 ? $exp(-eoc_time * ota_gm[i] * feedback / ota_cc[i]) : 0.0;
      out_dev[i] += charge[i] * (1.0 - unsettled)
                    / (cint + (cint + sum_cap[i] + dumped[i]) / ota_gain[i]);
    end
  endtask

  // I capacitor into integrator 2, its input plate on vin unless held at vref
  task automatic follow_icap();
    real plate, cint;
    plate = hold_i ? 0.0 : vin - vref;
    if (!rst2) begin
      cint = array_cap(1, kb);
      out_dev[1] -= ci * (plate - icap_plate) / (cint + (cint + sum_cap[1]) / ota_gain[1]);
    end
    icap_plate = plate;
  endtask

  // Limit the outputs to the OTA range
  task automatic clip_outputs();
    for (int i = 0; i < 2; i++) begin
      if (out_dev[i] > out_high[i]) out_dev[i] = out_high[i];
      if (out_dev[i] < out_low[i]) out_dev[i] = out_low[i];
    end
  endtask

  // Act once a slot, mid-slot, on the phase that the controller requests
  always @(negedge clk) begin
    if (s)
      for (int b = 0; b < BRANCHES; b++) held_in[b] = branch_input(b);
    for (int b = 0; b < BRANCHES; b++) begin
      if (soc) start_conversion(b);
      if (s) sample(b);
      if (t) transfer(b);
    end
    if (eoc) end_conversion();
    follow_icap();
    if (rst1) out_dev[0] = 0.0;
    if (rst2) out_dev[1] = 0.0;
    clip_outputs();
    v1 = vref + ota_offset[0] + out_dev[0];
    vout = vref + ota_offset[1] + out_dev[1];
    if (smp) held = vout;
  end

  // Comparator decision against the held value
  always @(posedge cmp_clk) begin
    if (cmp_en) cmp_out <= vout + cmp_offset > held;
  end

  initial begin
    v1 = vref;
    vout = vref;
  end

endmodule
