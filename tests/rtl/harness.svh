localparam real PERIOD = 1000.0 / 2.8;

logic       clk = 1'b0;
logic       rst_n = 1'b1;
logic       pd = 1'b0;
logic       cal = 1'b0;
logic [1:0] tm = 2'b00;
logic [3:0] tcode = 4'd0;
logic       cmp;
logic [9:0] dout;
logic       valid;
logic       busy;
logic       calok;
logic       smp;
logic       rstp;
logic       rstx;
logic [4:0] dm;
logic [5:0] dl;
logic [3:0] cc;
logic [5:0] trim;
logic       clk_cmp;
logic       pda;
logic       sleep;

integer failures = 0;
integer case_failures = 0;
string  case_name = "";

funcal_digital #(
    .REPEATS(REPEATS)
) dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .tm(tm), .tcode(tcode), .cmp(cmp),
    .dout(dout), .valid(valid), .busy(busy), .calok(calok), .smp(smp), .rstp(rstp),
    .rstx(rstx), .dm(dm), .dl(dl), .cc(cc), .trim(trim), .clk_cmp(clk_cmp), .pda(pda), .sleep(sleep)
);

// the switched supply: every controller output is unknown from 100 ns after the header opens until
// 300 ns after it closes, so that only isolation keeps the always-on outputs known
localparam real RAIL_FALL = 100.0;
localparam real RAIL_RISE = 300.0;

logic rail_off = 1'b0;
integer header_openings = 0;

always @(posedge sleep) header_openings++;

always @(sleep) begin
  if (sleep) #(RAIL_FALL) begin
    if (sleep) rail_off = 1'b1;
  end else #(RAIL_RISE) begin
    if (!sleep) rail_off = 1'b0;
  end
end

always @(rail_off)
  if (rail_off) begin
    force dut.ctrl_dout = 'x;
    force dut.ctrl_valid = 'x;
    force dut.ctrl_busy = 'x;
    force dut.ctrl_smp = 'x;
    force dut.ctrl_rstp = 'x;
    force dut.ctrl_rstx = 'x;
    force dut.ctrl_dm = 'x;
    force dut.ctrl_dl = 'x;
    force dut.ctrl_cc = 'x;
    force dut.ctrl_trim = 'x;
    force dut.ctrl_clk_cmp = 'x;
    force dut.ctrl_store = 'x;
    force dut.ctrl_calok = 'x;
    force dut.ctrl_parked = 'x;
  end else begin
    release dut.ctrl_dout;
    release dut.ctrl_valid;
    release dut.ctrl_busy;
    release dut.ctrl_smp;
    release dut.ctrl_rstp;
    release dut.ctrl_rstx;
    release dut.ctrl_dm;
    release dut.ctrl_dl;
    release dut.ctrl_cc;
    release dut.ctrl_trim;
    release dut.ctrl_clk_cmp;
    release dut.ctrl_store;
    release dut.ctrl_calok;
    release dut.ctrl_parked;
  end

funcal_analog_model analog (
    .clk_cmp(clk_cmp), .smp(smp), .rstp(rstp), .rstx(rstx), .dm(dm), .dl(dl), .cc(cc),
    .trim(trim), .pda(pda), .cmp(cmp)
);

always #(PERIOD / 2.0) clk = ~clk;

task automatic begin_case(input string name);
  case_name = name;
  case_failures = 0;
endtask

task automatic check(input bit ok, input string detail);
  if (!ok) begin
    failures++;
    case_failures++;
    $display("FAIL %s: %s (t = %0.3f us)", case_name, detail, $realtime / 1000.0);
  end
endtask

task automatic end_case;
  if (case_failures == 0) $display("PASS %s", case_name);
  else $display("FAIL %s: %0d failed checks", case_name, case_failures);
endtask

task automatic cycles(input integer count);
  repeat (count) @(posedge clk);
  #1;
endtask

task automatic start;
  rst_n = 1'b0;
  pd = 1'b0;
  cal = 1'b0;
  tm = 2'b00;
  cycles(3);
  #20 rst_n = 1'b1;
  cycles(3);
endtask

// drive an asynchronous pin a fraction of a period after a rising edge
task automatic after_edge(input real fraction);
  @(posedge clk);
  #(fraction * PERIOD);
endtask

task automatic wait_valid(input integer limit, output bit seen);
  seen = 1'b0;
  fork
    begin
      @(posedge valid);
      seen = 1'b1;
    end
    begin
      repeat (limit) @(posedge clk);
    end
  join_any
  disable fork;
  #1;
endtask

task automatic convert(input real level, output integer code);
  bit seen;
  wait_valid(40, seen);
  analog.vin = level;
  wait_valid(20, seen);
  code = seen ? int'(dout) : -1;
endtask

task automatic pulse_cal;
  after_edge(0.3);
  cal = 1'b1;
  cycles(4);
  cal = 1'b0;
endtask

// start a calibration and wait for its end; returns the cycles with busy high
task automatic calibrate(output integer length);
  integer waited;
  pulse_cal();
  waited = 0;
  while (!busy && waited < 40) begin
    cycles(1);
    waited++;
  end
  check(busy, "busy did not rise after cal");
  length = 0;
  while (busy && length < 50 * REPEATS + 100) begin
    cycles(1);
    length++;
  end
  check(!busy, "busy did not fall");
  cycles(2);
endtask

function automatic real ideal_cc(input real cp1);
  return 4.0 * (31.0 * analog.bridge - 32.0 - cp1);
endfunction

function automatic real ideal_trim(input real offset);
  return 32.0 - offset / analog.trim_step;
endfunction

function automatic real absolute(input real value);
  return value < 0.0 ? -value : value;
endfunction

// p and x must stay in the rails and the plates low while sampling
task automatic check_nodes;
  check(analog.plate_errors == 0, $sformatf("%0d plate changes while sampling", analog.plate_errors));
  check(analog.vp_min > -0.05 && analog.vp_max < 1.25,
        $sformatf("p left the rails: %0.3f to %0.3f V", analog.vp_min, analog.vp_max));
  check(analog.vx_min > -0.05 && analog.vx_max < 1.25,
        $sformatf("x left the rails: %0.3f to %0.3f V", analog.vx_min, analog.vx_max));
endtask

task automatic clear_x_order;
  analog.x_held_moves = 0;
  analog.x_early_resets = 0;
  analog.x_resets = 0;
endtask

// x may not be held while lsb or cc plates move, nor reset sooner than half a period after they moved
task automatic check_x_order(input integer min_resets);
  check(analog.x_held_moves == 0, $sformatf("%0d lsb or cc plate moves while x was held", analog.x_held_moves));
  check(analog.x_early_resets == 0,
        $sformatf("%0d x resets less than %0.0f ns after a plate move", analog.x_early_resets, analog.x_float_ns));
  check(analog.x_resets >= min_resets, $sformatf("x reset %0d times, at least %0d expected", analog.x_resets, min_resets));
endtask

task automatic finish_bench;
  begin_case("node_ranges");
  check_nodes();
  end_case();
  $display("p range %0.3f to %0.3f V, x range %0.3f to %0.3f V",
           analog.vp_min, analog.vp_max, analog.vx_min, analog.vx_max);
  $display("failures = %0d", failures);
  $finish;
endtask
