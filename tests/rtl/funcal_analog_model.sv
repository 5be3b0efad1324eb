`timescale 1ns / 1ps

module funcal_analog_model (
    input  logic       clk_cmp,
    input  logic       smp,
    input  logic       rstp,
    input  logic       rstx,
    input  logic [4:0] dm,
    input  logic [5:0] dl,
    input  logic [3:0] cc,
    input  logic [5:0] trim,
    input  logic       pda,
    output logic       cmp
);

  real vin = 0.3;
  real vref = 1.2;
  real vcm = 0.6;
  real bridge = 1.125;
  real cp1 = 1.0;
  real cp2 = 2.0;
  real offset = 0.0;
  real trim_step = 0.5e-3;
  real noise = 0.0;
  integer seed = 11;
  integer stuck = -1;

  real vp = 0.6;
  real vx = 0.0;
  real vp_min = 0.6;
  real vp_max = 0.6;
  real vx_min = 0.0;
  real vx_max = 0.0;
  integer plate_errors = 0;

  // lsb and cc plates move only while x floats, and x is reset only after a settling time
  real    x_float_ns = 150.0;
  integer x_held_moves = 0;
  integer x_early_resets = 0;
  integer x_resets = 0;
  realtime plate_time = -1.0e9;
  logic   rstx_before = 1'b0;
  logic [5:0] dl_before = 6'd0;
  logic [3:0] cc_before = 4'd8;

  // index 0..4 msb 16..1, 5 gain unit, 6..10 lsb 16..1, 11 termination
  real weight[0:11];
  real bottom_old[0:11];
  real bottom_new[0:11];
  real cc_old = 8.0;

  initial begin
    weight[0] = 16.0; weight[1] = 8.0; weight[2] = 4.0; weight[3] = 2.0; weight[4] = 1.0;
    weight[5] = 1.0;
    weight[6] = 16.0; weight[7] = 8.0; weight[8] = 4.0; weight[9] = 2.0; weight[10] = 1.0;
    weight[11] = 1.0;
    for (int i = 0; i < 12; i++) bottom_old[i] = 0.0;
    cmp = 1'b0;
  end

  function automatic real level(input logic bit_value);
    return (bit_value === 1'b1) ? vref : 0.0;
  endfunction

  task automatic settle;
    real charge_p, charge_x, cap_p, cap_x, drive_p, drive_x, det;
    for (int i = 0; i < 5; i++) bottom_new[i] = smp ? vin : level(dm[4-i]);
    bottom_new[5] = smp ? vin : 0.0;
    for (int i = 0; i < 5; i++) bottom_new[6+i] = level(dl[4-i]);
    bottom_new[11] = level(dl[5]);

    charge_p = cp2 * vp + bridge * (vp - vx);
    charge_x = (cp1 + 0.25 * cc_old) * vx + bridge * (vx - vp);
    cap_p = cp2 + bridge;
    cap_x = cp1 + 0.25 * cc + bridge;
    drive_p = 0.0;
    drive_x = 0.0;
    for (int i = 0; i < 6; i++) begin
      charge_p += weight[i] * (vp - bottom_old[i]);
      cap_p += weight[i];
      drive_p += weight[i] * bottom_new[i];
    end
    for (int i = 6; i < 12; i++) begin
      charge_x += weight[i] * (vx - bottom_old[i]);
      cap_x += weight[i];
      drive_x += weight[i] * bottom_new[i];
    end

    if (rstp && rstx) begin
      vp = vcm;
      vx = 0.0;
    end else if (rstp) begin
      vp = vcm;
      vx = (charge_x + drive_x + bridge * vp) / cap_x;
    end else if (rstx) begin
      vx = 0.0;
      vp = (charge_p + drive_p + bridge * vx) / cap_p;
    end else begin
      det = cap_p * cap_x - bridge * bridge;
      vp = ((charge_p + drive_p) * cap_x + bridge * (charge_x + drive_x)) / det;
      vx = ((charge_x + drive_x) * cap_p + bridge * (charge_p + drive_p)) / det;
    end

    for (int i = 0; i < 12; i++) bottom_old[i] = bottom_new[i];
    cc_old = cc;
    // a stuck comparator drives the search to one end, as it would on silicon
    if (stuck < 0) begin
      if (vp < vp_min) vp_min = vp;
      if (vp > vp_max) vp_max = vp;
      if (vx < vx_min) vx_min = vx;
      if (vx > vx_max) vx_max = vx;
    end
    if (smp === 1'b1 && (dm !== 5'd0 || dl !== 6'd0)) plate_errors++;

    if (dl !== dl_before || cc !== cc_before) begin
      if (rstx_before === 1'b1 || rstx === 1'b1) x_held_moves++;
      plate_time = $realtime;
    end
    if (rstx === 1'b1 && rstx_before !== 1'b1) begin
      x_resets++;
      if ($realtime - plate_time < x_float_ns) x_early_resets++;
    end
    rstx_before = rstx;
    dl_before = dl;
    cc_before = cc;
  endtask

  // all changes of one clock edge are taken together
  always @(smp or rstp or rstx or dm or dl or cc) begin
    #0.2;
    settle();
  end

  always @(posedge clk_cmp) begin
    real threshold, sample;
    #5;
    threshold = vcm + offset + (int'(trim) - 32) * trim_step;
    sample = vp + noise * $dist_normal(seed, 0, 1000) / 1000.0;
    if (pda === 1'b1) cmp = 1'b0;
    else if (stuck >= 0) cmp = stuck[0];
    else cmp = sample > threshold;
  end

endmodule
