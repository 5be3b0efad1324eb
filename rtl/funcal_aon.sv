`timescale 1ns / 1ps

module funcal_aon (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cal,
    input  logic [1:0] tm,

    // controller outputs, unisolated
    input  logic [9:0] ctrl_dout,
    input  logic       ctrl_valid,
    input  logic       ctrl_busy,
    input  logic       ctrl_smp,
    input  logic       ctrl_rstp,
    input  logic       ctrl_rstx,
    input  logic [4:0] ctrl_dm,
    input  logic [5:0] ctrl_dl,
    input  logic [3:0] ctrl_cc,
    input  logic [5:0] ctrl_trim,
    input  logic       ctrl_clk_cmp,
    input  logic       ctrl_store,
    input  logic       ctrl_calok,
    input  logic       ctrl_parked,

    // to the controller
    output logic       ctrl_reset_n,
    output logic       ctrl_reset_late_n,
    output logic       sleep_request,
    output logic       cal_request,
    output logic [1:0] tm_sync,
    output logic [3:0] stored_cc,
    output logic [5:0] stored_trim,

    // pins
    output logic [9:0] dout,
    output logic       valid,
    output logic       busy,
    output logic       calok,

    // analog core and power switch
    output logic       smp,
    output logic       rstp,
    output logic       rstx,
    output logic [4:0] dm,
    output logic [5:0] dl,
    output logic [3:0] cc,
    output logic [5:0] trim,
    output logic       clk_cmp,
    output logic       pda,
    output logic       sleep
);

  logic       isolate;
  logic       dout_open;
  logic       held_busy;
  logic [3:0] held_cc;
  logic [5:0] held_trim;
  logic       held_store;
  logic       held_calok;
  logic       held_parked;

  funcal_isolation isolation (
      .isolate(isolate), .dout_open(dout_open),
      .ctrl_dout(ctrl_dout), .ctrl_valid(ctrl_valid), .ctrl_busy(ctrl_busy), .ctrl_smp(ctrl_smp),
      .ctrl_rstp(ctrl_rstp), .ctrl_rstx(ctrl_rstx), .ctrl_dm(ctrl_dm), .ctrl_dl(ctrl_dl), .ctrl_cc(ctrl_cc),
      .ctrl_trim(ctrl_trim), .ctrl_clk_cmp(ctrl_clk_cmp), .ctrl_store(ctrl_store), .ctrl_calok(ctrl_calok),
      .ctrl_parked(ctrl_parked),
      .dout(dout), .valid(valid), .busy(held_busy), .smp(smp), .rstp(rstp), .rstx(rstx), .dm(dm), .dl(dl),
      .cc(held_cc), .trim(held_trim), .clk_cmp(clk_cmp), .store(held_store), .calok(held_calok),
      .parked(held_parked)
  );

  assign busy = held_busy;

  funcal_aon_logic logic_part (
      .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .tm(tm),
      .busy(held_busy), .work_cc(held_cc), .work_trim(held_trim), .store(held_store), .store_calok(held_calok),
      .parked(held_parked),
      .isolate(isolate), .dout_open(dout_open), .ctrl_reset_n(ctrl_reset_n), .ctrl_reset_late_n(ctrl_reset_late_n),
      .sleep_request(sleep_request), .cal_request(cal_request), .tm_sync(tm_sync), .stored_cc(stored_cc),
      .stored_trim(stored_trim), .calok(calok), .cc(cc), .trim(trim), .pda(pda), .sleep(sleep)
  );

endmodule

// every controller output clamped to its power-down value, dout held
module funcal_isolation (
    input  logic       isolate,
    input  logic       dout_open,
    input  logic [9:0] ctrl_dout,
    input  logic       ctrl_valid,
    input  logic       ctrl_busy,
    input  logic       ctrl_smp,
    input  logic       ctrl_rstp,
    input  logic       ctrl_rstx,
    input  logic [4:0] ctrl_dm,
    input  logic [5:0] ctrl_dl,
    input  logic [3:0] ctrl_cc,
    input  logic [5:0] ctrl_trim,
    input  logic       ctrl_clk_cmp,
    input  logic       ctrl_store,
    input  logic       ctrl_calok,
    input  logic       ctrl_parked,
    output logic [9:0] dout,
    output logic       valid,
    output logic       busy,
    output logic       smp,
    output logic       rstp,
    output logic       rstx,
    output logic [4:0] dm,
    output logic [5:0] dl,
    output logic [3:0] cc,
    output logic [5:0] trim,
    output logic       clk_cmp,
    output logic       store,
    output logic       calok,
    output logic       parked
);

  // low clamps, high clamps and held outputs, in the order of the cells below
  logic [26:0] low_in;
  logic [26:0] low_out;
  logic [2:0]  high_in;
  logic [2:0]  high_out;

  assign low_in = {ctrl_valid, ctrl_busy, ctrl_smp, ctrl_dm, ctrl_dl, ctrl_cc, ctrl_trim, ctrl_clk_cmp, ctrl_store,
                   ctrl_calok};
  assign {valid, busy, smp, dm, dl, cc, trim, clk_cmp, store, calok} = low_out;
  assign high_in = {ctrl_rstp, ctrl_rstx, ctrl_parked};
  assign {rstp, rstx, parked} = high_out;

`ifdef SYNTHESIS
  // the cells of least leakage in sleep with their input at vss: isobufsrc for a low clamp, inputiso1p for a high one
  for (genvar i = 0; i < 27; i++) begin : low_clamp
    sky130_fd_sc_hd__lpflow_isobufsrc_1 clamp (.A(low_in[i]), .SLEEP(isolate), .X(low_out[i]));
  end
  for (genvar i = 0; i < 3; i++) begin : high_clamp
    sky130_fd_sc_hd__lpflow_inputiso1p_1 clamp (.A(high_in[i]), .SLEEP(isolate), .X(high_out[i]));
  end
  for (genvar i = 0; i < 10; i++) begin : dout_hold
    sky130_fd_sc_hd__lpflow_inputisolatch_1 hold (.D(ctrl_dout[i]), .SLEEP_B(dout_open), .Q(dout[i]));
  end
`else
  assign low_out = low_in & {27{!isolate}};
  assign high_out = high_in | {3{isolate}};

  always_latch
    if (dout_open) dout <= ctrl_dout;
`endif

endmodule

module funcal_aon_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cal,
    input  logic [1:0] tm,
    input  logic       busy,
    input  logic [3:0] work_cc,
    input  logic [5:0] work_trim,
    input  logic       store,
    input  logic       store_calok,
    input  logic       parked,
    output logic       isolate,
    output logic       dout_open,
    output logic       ctrl_reset_n,
    output logic       ctrl_reset_late_n,
    output logic       sleep_request,
    output logic       cal_request,
    output logic [1:0] tm_sync,
    output logic [3:0] stored_cc,
    output logic [5:0] stored_trim,
    output logic       calok,
    output logic [3:0] cc,
    output logic [5:0] trim,
    output logic       pda,
    output logic       sleep
);

  localparam logic [2:0] STATE_RAMP = 3'd0;
  localparam logic [2:0] STATE_RELEASE = 3'd1;
  localparam logic [2:0] STATE_RUN = 3'd2;
  localparam logic [2:0] STATE_ENTER = 3'd3;
  localparam logic [2:0] STATE_ISOLATE = 3'd4;
  localparam logic [2:0] STATE_HOLD = 3'd5;
  localparam logic [2:0] STATE_SLEEP = 3'd6;

  localparam logic [1:0] TM_NORMAL = 2'b00;

  // as in the controller, registers of the two edges meet only across opposite edges, and each reset is
  // released on the edge that its registers do not use

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       reset_late_n;
  logic       awake;
  logic       gclk;
  logic       gclk_fall;

  always_ff @(posedge gclk_fall or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_late_n <= 1'b0;
    else reset_late_n <= reset_n;

  // pd synchroniser, falling edge and the one register pair clocked in sleep; it starts from pd high on
  // rst_n's own release, so that the sequencer's first decision already sees the pin and power-on with pd
  // high goes to sleep without waking the controller
  logic [1:0] pd_sync;
  logic       pd_s;
  logic       pd_late;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], pd};

  assign pd_s = pd_sync[1];
  assign pda = pd_s;

  // the controller's falling-edge registers take the request from a rising edge
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) pd_late <= 1'b1;
    else pd_late <= pd_s;

  assign sleep_request = pd_late;

  // power sequencer, rising edge
  logic [2:0] state;
  logic [2:0] next_state;
  logic       asleep;

  always_comb
    case (state)
      STATE_RAMP:    next_state = pd_s ? STATE_SLEEP : STATE_RELEASE;
      STATE_RELEASE: next_state = STATE_RUN;
      STATE_RUN:     next_state = pd_s ? STATE_ENTER : STATE_RUN;
      STATE_ENTER:   next_state = !pd_s ? STATE_RUN : parked ? STATE_ISOLATE : STATE_ENTER;
      STATE_ISOLATE: next_state = STATE_HOLD;
      STATE_HOLD:    next_state = STATE_SLEEP;
      default:       next_state = pd_s ? STATE_SLEEP : STATE_RAMP;
    endcase

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state             <= STATE_RAMP;
      asleep            <= 1'b0;
      isolate           <= 1'b1;
      ctrl_reset_late_n <= 1'b0;
    end else begin
      state             <= next_state;
      asleep            <= next_state == STATE_SLEEP;
      isolate           <= !(next_state == STATE_RUN || next_state == STATE_ENTER);
      ctrl_reset_late_n <= next_state == STATE_RUN || next_state == STATE_ENTER || next_state == STATE_ISOLATE;
    end

  // dout follows the controller in reset too, so that it leaves reset known
  assign dout_open = !isolate || !reset_late_n;

  // the header opens only once the controller is isolated and in reset, and closes as soon as pd falls
  assign sleep = asleep & pd;

  // the controller's rising-edge registers leave reset at the falling edge in release
  always_ff @(posedge gclk_fall or negedge reset_late_n)
    if (!reset_late_n) ctrl_reset_n <= 1'b0;
    else ctrl_reset_n <= state == STATE_RELEASE || state == STATE_RUN || state == STATE_ENTER ||
                         state == STATE_ISOLATE;

  // clock gates: every register but the pd synchroniser stops in sleep
  assign awake = !(state == STATE_SLEEP && pd_s);

`ifdef SYNTHESIS
  logic clk_n;

  sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(awake), .GCLK(gclk));
  sky130_fd_sc_hd__clkinv_1 fall_inverter (.A(clk), .Y(clk_n));
  sky130_fd_sc_hd__dlclkp_1 fall_gate_cell (.CLK(clk_n), .GATE(awake), .GCLK(gclk_fall));
`else
  logic awake_latched;
  logic awake_fall_latched;

  always_latch
    if (!clk) awake_latched <= awake;

  always_latch
    if (clk) awake_fall_latched <= awake;

  assign gclk = clk & awake_latched;
  assign gclk_fall = ~clk & awake_fall_latched;
`endif

  // test mode synchroniser, falling edge
  logic [1:0] tm_meta;

  always_ff @(posedge gclk_fall or negedge reset_late_n)
    if (!reset_late_n) begin
      tm_meta <= TM_NORMAL;
      tm_sync <= TM_NORMAL;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
    end

  // cal edge, caught on the pin itself so that it is kept through sleep; a held request is dropped
  // while busy or outside normal mode
  logic       cal_clear;
  logic       cal_clear_n;
  logic       cal_caught;
  logic [1:0] cal_sync;

  assign cal_clear_n = reset_n & !cal_clear;

  always_ff @(posedge cal or negedge cal_clear_n)
    if (!cal_clear_n) cal_caught <= 1'b0;
    else cal_caught <= 1'b1;

  always_ff @(posedge gclk_fall or negedge reset_late_n)
    if (!reset_late_n) begin
      cal_clear <= 1'b0;
      cal_sync  <= 2'b00;
    end else begin
      cal_clear <= busy || tm_sync != TM_NORMAL;
      cal_sync  <= {cal_sync[0], cal_caught};
    end

  assign cal_request = cal_sync[1] && !cal_clear;

  // calibration code latches, open for the low phase after a store
  logic store_gate;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 store_cell (.CLK(gclk_fall), .GATE(store), .GCLK(store_gate));
`else
  logic store_latched;

  always_latch
    if (!gclk_fall) store_latched <= store;

  assign store_gate = gclk_fall & store_latched;
`endif

  localparam logic [10:0] RESET_CODES = {1'b0, 6'd32, 4'd8};

  logic [10:0] code_in;
  logic [10:0] code_out;

  assign code_in = {store_calok, work_trim, work_cc};
  assign {calok, stored_trim, stored_cc} = code_out;

`ifdef SYNTHESIS
  // the kit's latches with their own clear, so that the release of reset races no gate; a bit that resets
  // high is kept inverted and read from the complementary output
  for (genvar i = 0; i < 11; i++) begin : code_latch
    if (RESET_CODES[i]) begin : set_bit
      sky130_fd_sc_hd__dlrbp_1 latch (.D(!code_in[i]), .GATE(store_gate), .RESET_B(reset_late_n), .Q(),
                                      .Q_N(code_out[i]));
    end else begin : clear_bit
      sky130_fd_sc_hd__dlrtp_1 latch (.D(code_in[i]), .GATE(store_gate), .RESET_B(reset_late_n), .Q(code_out[i]));
    end
  end
`else
  always_latch
    if (!reset_late_n) code_out <= RESET_CODES;
    else if (store_gate) code_out <= code_in;
`endif

  // the controller's working codes reach the analog only while it calibrates
  assign cc = busy ? work_cc : stored_cc;
  assign trim = busy ? work_trim : stored_trim;

endmodule
