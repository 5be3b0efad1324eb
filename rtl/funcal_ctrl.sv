`timescale 1ns / 1ps

module funcal_ctrl #(
    parameter int REPEATS = 11
) (
    input  logic       clk,
    input  logic       reset_in_n,
    input  logic       reset_late_n,
    input  logic       sleep_request,
    input  logic       cal_request,
    input  logic [1:0] tm,
    input  logic [3:0] tcode,
    input  logic       cmp,
    input  logic [3:0] stored_cc,
    input  logic [5:0] stored_trim,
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

  localparam int COUNT_WIDTH = $clog2(REPEATS + 1);
  localparam int HEAVY_WIDTH = $clog2(4 * REPEATS + 1);

  localparam logic [2:0] POWER_RUN = 3'd0;
  localparam logic [2:0] POWER_ENTER = 3'd1;
  localparam logic [2:0] POWER_PARK = 3'd2;
  localparam logic [2:0] POWER_SLEEP = 3'd3;
  localparam logic [2:0] POWER_WAKE = 3'd4;

  localparam logic [1:0] PHASE_CONVERT = 2'd0;
  localparam logic [1:0] PHASE_TRIM = 2'd1;
  localparam logic [1:0] PHASE_CC = 2'd2;
  localparam logic [1:0] PHASE_FINISH = 2'd3;

  localparam logic [1:0] TM_NORMAL = 2'b00;
  localparam logic [1:0] TM_FORCE = 2'b01;
  localparam logic [1:0] TM_READBACK = 2'b10;
  localparam logic [1:0] TM_COMPARE = 2'b11;

  localparam logic [3:0] LAST_CYCLE = 4'd13;

  // the always-on logic releases reset_in_n at a falling edge and reset_late_n at the next rising edge,
  // and the gated registers read the power state and never sleep_request, so the netlist is free of races
  // without a clock tree
  logic reset_n;
  logic pd_s;

`ifdef SYNTHESIS
  // the reset reaches over a hundred pins, so it gets a strong buffer
  sky130_fd_sc_hd__buf_8 reset_buffer (.A(reset_in_n), .X(reset_n));
`else
  assign reset_n = reset_in_n;
`endif

  assign pd_s = sleep_request;

  // power state, falling edge
  logic [2:0] power;

  always_ff @(negedge clk or negedge reset_late_n)
    if (!reset_late_n) power <= POWER_RUN;
    else
      case (power)
        POWER_RUN:   if (pd_s) power <= POWER_ENTER;
        POWER_ENTER: power <= POWER_PARK;
        POWER_PARK:  power <= POWER_SLEEP;
        POWER_SLEEP: if (!pd_s) power <= POWER_WAKE;
        default:     power <= pd_s ? POWER_ENTER : POWER_RUN;
      endcase

  assign parked = power == POWER_SLEEP;

  logic frame_boundary;
  logic cal_take;

  // clock gates
  logic gate_enable;
  logic gclk;
  logic comparing;
  logic compare_enable;

  assign gate_enable = power != POWER_SLEEP;
  assign compare_enable = comparing && !pd_s;

`ifdef SYNTHESIS
  logic clk_n;

  sky130_fd_sc_hd__dlclkp_4 gate_cell (.CLK(clk), .GATE(gate_enable), .GCLK(gclk));
  sky130_fd_sc_hd__clkinv_1 compare_inverter (.A(clk), .Y(clk_n));
  sky130_fd_sc_hd__dlclkp_1 compare_cell (.CLK(clk_n), .GATE(compare_enable), .GCLK(clk_cmp));
`else
  logic gate_enable_latched;
  logic compare_enable_latched;

  always_latch
    if (!clk) gate_enable_latched <= gate_enable;

  assign gclk = clk & gate_enable_latched;

  // the cell has no clear; the model clears in reset so that clk_cmp is known before the first high phase
  always_latch
    if (!reset_n) compare_enable_latched <= 1'b0;
    else if (clk) compare_enable_latched <= compare_enable;

  assign clk_cmp = ~clk & compare_enable_latched;
`endif

  // gated state
  logic                   fresh;
  logic [3:0]             tcode_meta;
  logic [3:0]             tcode_s;
  logic [1:0]             phase;
  logic [3:0]             cycle;
  logic [1:0]             frame_mode;
  logic [9:0]             sar;
  logic [1:0]             force_count;
  logic [2:0]             bit_index;
  logic                   polarity;
  logic [1:0]             step;
  logic [COUNT_WIDTH-1:0] repeat_count;
  logic [COUNT_WIDTH-1:0] vote_count;
  logic [5:0]             trim_work;
  logic [3:0]             cc_a;
  logic [3:0]             cc_b;
  logic                   rounding;
  logic [3:0]             cc_base;
  logic [HEAVY_WIDTH-1:0] heavy_count;
  logic [1:0]             trim_seen;
  logic [1:0]             a_seen;
  logic [1:0]             b_seen;
  logic                   aborted;
  logic                   rstp_early;
  logic                   rstx_early;
  logic                   rstp_released;
  logic                   rstx_released;

  // rising-edge part and falling-edge part of each reset switch
  assign rstp = rstp_early & !rstp_released;
  assign rstx = rstx_early & !rstx_released;

  assign frame_boundary = phase == PHASE_CONVERT && cycle == LAST_CYCLE && power == POWER_RUN;
  assign cal_take = frame_boundary && cal_request && tm == TM_NORMAL;

  // decisions
  logic [COUNT_WIDTH:0] vote_total;
  logic                 majority;
  logic                 last_repeat;
  logic                 keep;
  logic                 heavy;
  logic [9:0]           decided_mask;
  logic [9:0]           next_sar;
  logic [5:0]           trim_mask;
  logic [5:0]           next_trim;
  logic [3:0]           cc_mask;
  logic [3:0]           next_cc_a;
  logic [3:0]           next_cc_b;
  logic [4:0]           cc_sum;
  logic [3:0]           next_base;
  logic [3:0]           cc_result;

  assign vote_total = vote_count + cmp;
  assign majority = 2 * int'(vote_total) > REPEATS;
  assign last_repeat = int'(repeat_count) == REPEATS - 1;
  assign keep = polarity ? !majority : majority;
  assign heavy = polarity ? !cmp : cmp;

  assign decided_mask = 10'b1 << (4'd11 - cycle);
  assign next_sar = (sar & ~(cmp ? decided_mask : 10'b0)) | (decided_mask >> 1);

  assign trim_mask = 6'b1 << bit_index;
  assign next_trim = (majority ? trim_work : trim_work & ~trim_mask) | (trim_mask >> 1);

  assign cc_mask = 4'b1 << bit_index;
  assign next_cc_a = (keep ? cc_a : cc_a & ~cc_mask) | (cc_mask >> 1);
  assign next_cc_b = (keep ? cc_b : cc_b & ~cc_mask) | (cc_mask >> 1);

  // the mean rounded up is the nearest code or one below it; it goes up one code when most
  // comparisons at it and at the next code, in both polarities, come out heavy
  assign cc_sum = cc_a + next_cc_b + 5'd1;
  assign next_base = cc_sum[4:1];
  assign cc_result = cc_base + {3'd0, int'(heavy_count) > 2 * REPEATS};

  // falling-edge part of the reset switches
  // x is reset only half a cycle after the lsb and cc plates have returned, and released before any
  // of them rises, because x held at vss while they fall is pulled below ground
  logic rstp_low;
  logic rstx_low;

  always_comb begin
    case (phase)
      PHASE_CONVERT: begin
        rstp_low = cycle == 4'd0 || cycle >= 4'd12;
        rstx_low = cycle == 4'd0 || cycle == LAST_CYCLE;
      end
      PHASE_TRIM: begin
        rstp_low = step == 2'd1;
        // x floats from the last trim decision, where the cc search sets cc
        rstx_low = step == 2'd1 && !(last_repeat && bit_index == 3'd0);
      end
      PHASE_CC: begin
        rstp_low = step != 2'd1;
        // polarity b raises the lsb array one cycle after the return, which leaves no half cycle to reset x
        rstx_low = step == 2'd0 && !polarity;
      end
      default: begin
        rstp_low = 1'b1;
        rstx_low = 1'b0;
      end
    endcase
    case (power)
      POWER_RUN: if (pd_s) begin
        rstp_low = 1'b1;
        rstx_low = 1'b0;
      end
      POWER_ENTER: begin
        rstp_low = 1'b1;
        rstx_low = 1'b0;
      end
      default: begin
        rstp_low = 1'b1;
        rstx_low = 1'b1;
      end
    endcase
  end

  // kept inverted, so that they reset to zero like the other falling-edge registers and need no
  // inverted clock of their own
  always_ff @(negedge clk or negedge reset_late_n)
    if (!reset_late_n) begin
      rstp_released <= 1'b0;
      rstx_released <= 1'b0;
    end else begin
      rstp_released <= !rstp_low;
      rstx_released <= !rstx_low;
    end

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      fresh        <= 1'b1;
      tcode_meta   <= 4'd0;
      tcode_s      <= 4'd0;
      phase        <= PHASE_CONVERT;
      cycle        <= 4'd0;
      frame_mode   <= TM_NORMAL;
      sar          <= 10'd0;
      force_count  <= 2'd0;
      store        <= 1'b0;
      calok        <= 1'b0;
      busy         <= 1'b0;
      dout         <= 10'd0;
      valid        <= 1'b0;
      smp          <= 1'b1;
      dm           <= 5'd0;
      dl           <= 6'd0;
      cc           <= 4'd8;
      trim         <= 6'd32;
      rstp_early   <= 1'b1;
      rstx_early   <= 1'b1;
      comparing    <= 1'b0;
      bit_index    <= 3'd0;
      polarity     <= 1'b0;
      step         <= 2'd0;
      repeat_count <= '0;
      vote_count   <= '0;
      trim_work    <= 6'd32;
      cc_a         <= 4'd8;
      cc_b         <= 4'd8;
      rounding     <= 1'b0;
      cc_base      <= 4'd8;
      heavy_count  <= '0;
      trim_seen    <= 2'b00;
      a_seen       <= 2'b00;
      b_seen       <= 2'b00;
      aborted      <= 1'b0;
    end else begin
      tcode_meta  <= tcode;
      tcode_s     <= tcode_meta;
      valid       <= 1'b0;
      store       <= 1'b0;
      comparing   <= power == POWER_RUN;
      if (tm != TM_FORCE) force_count <= 2'd0;

      // the first frame after reset takes its mode from the synchronised pins at once
      if (fresh) begin
        fresh      <= 1'b0;
        frame_mode <= tm;
      end

      if (power == POWER_WAKE) begin
        // first frame after a power-down request that ended before the controller was switched off
        phase      <= PHASE_CONVERT;
        cycle      <= 4'd0;
        frame_mode <= tm;
        smp        <= 1'b1;
        dm         <= 5'd0;
        dl         <= 6'd0;
        rstp_early <= 1'b1;
        rstx_early <= 1'b1;
      end else if (power == POWER_PARK) begin
        // plates to vss one cycle after p was reset
        phase      <= PHASE_CONVERT;
        busy       <= 1'b0;
        smp        <= 1'b0;
        dm         <= 5'd0;
        dl         <= 6'd0;
        cc         <= stored_cc;
        trim       <= stored_trim;
        rstp_early <= 1'b1;
        rstx_early <= 1'b1;
      end else if (power != POWER_RUN) begin
        // power-down entry: p reset first, plates held, search abandoned
        phase      <= PHASE_CONVERT;
        busy       <= 1'b0;
        rstp_early <= 1'b1;
        rstx_early <= 1'b1;
      end else begin
        case (phase)
          PHASE_CONVERT: begin
            case (cycle)
              4'd0: cycle <= 4'd1;

              4'd1: begin
                cycle <= 4'd2;
                smp   <= 1'b0;
                sar   <= 10'b10_0000_0000;
                dm    <= 5'b10000;
                dl    <= 6'd0;
              end

              4'd12: begin
                cycle <= LAST_CYCLE;
                dm    <= 5'd0;
                dl    <= 6'd0;
                trim  <= stored_trim;
                if (tm == TM_FORCE && force_count == 2'd2) begin
                  cc    <= tcode_s;
                  store <= 1'b1;
                  calok <= 1'b0;
                end else begin
                  cc <= stored_cc;
                end
              end

              LAST_CYCLE: begin
                frame_mode <= tm;
                if (tm == TM_FORCE && force_count != 2'd2) force_count <= force_count + 2'd1;
                if (cal_take) begin
                  phase        <= PHASE_TRIM;
                  busy         <= 1'b1;
                  cc           <= stored_cc;
                  step         <= 2'd0;
                  bit_index    <= 3'd5;
                  trim_work    <= 6'b100000;
                  trim         <= 6'b100000;
                  repeat_count <= '0;
                  vote_count   <= '0;
                  rounding     <= 1'b0;
                  heavy_count  <= '0;
                  trim_seen    <= 2'b00;
                  a_seen       <= 2'b00;
                  b_seen       <= 2'b00;
                  aborted      <= 1'b0;
                end else begin
                  busy  <= 1'b0;
                  cycle <= 4'd0;
                  smp   <= 1'b1;
                end
              end

              default: begin
                cycle <= cycle + 4'd1;
                if (frame_mode == TM_COMPARE) begin
                  // bit 9 alone stays on the plates until the guard cycle
                  if (cycle == 4'd2) sar[9] <= !cmp;
                end else begin
                  sar <= next_sar;
                  dm  <= next_sar[9:5];
                  dl  <= {1'b0, next_sar[4:0]};
                end
                if (cycle == 4'd11) begin
                  valid <= 1'b1;
                  case (frame_mode)
                    TM_READBACK: dout <= {stored_trim, stored_cc};
                    TM_COMPARE:  dout <= {9'd0, sar[9]};
                    default:     dout <= next_sar;
                  endcase
                end
              end
            endcase
          end

          PHASE_TRIM: begin
            if (tm != TM_NORMAL) begin
              phase      <= PHASE_FINISH;
              aborted    <= 1'b1;
              rstp_early <= 1'b1;
              rstx_early <= 1'b1;
            end else if (step == 2'd0) begin
              step       <= 2'd1;
              rstp_early <= 1'b0;
              rstx_early <= 1'b0;
            end else begin
              step       <= 2'd0;
              rstp_early <= 1'b1;
              rstx_early <= 1'b1;
              if (last_repeat) begin
                repeat_count         <= '0;
                vote_count           <= '0;
                trim_seen[majority]  <= 1'b1;
                trim_work            <= next_trim;
                trim                 <= next_trim;
                if (bit_index == 3'd0) begin
                  phase     <= PHASE_CC;
                  bit_index <= 3'd3;
                  polarity  <= 1'b0;
                  cc_a      <= 4'b1000;
                  cc_b      <= 4'b1000;
                  cc        <= 4'b1000;
                  dm        <= 5'b00001;
                  dl        <= 6'd0;
                end else begin
                  bit_index <= bit_index - 3'd1;
                end
              end else begin
                repeat_count <= repeat_count + 1'b1;
                vote_count   <= vote_total[COUNT_WIDTH-1:0];
              end
            end
          end

          PHASE_CC: begin
            if (tm != TM_NORMAL) begin
              phase      <= PHASE_FINISH;
              aborted    <= 1'b1;
              rstp_early <= 1'b1;
              rstx_early <= 1'b1;
            end else begin
              case (step)
                2'd0: begin
                  step       <= 2'd1;
                  rstx_early <= 1'b0;
                  // polarity b raises the lsb array while p is still held
                  if (polarity) dl <= 6'b111111;
                end

                2'd1: begin
                  step       <= 2'd2;
                  rstp_early <= 1'b0;
                  dm         <= polarity ? 5'b00001 : 5'b00000;
                  dl         <= polarity ? 6'b000000 : 6'b111111;
                end

                default: begin
                  step       <= 2'd0;
                  rstp_early <= 1'b1;
                  rstx_early <= 1'b1;
                  if (rounding) heavy_count <= heavy_count + heavy;
                  if (!last_repeat) begin
                    repeat_count <= repeat_count + 1'b1;
                    vote_count   <= vote_total[COUNT_WIDTH-1:0];
                    dm           <= polarity ? 5'b00000 : 5'b00001;
                    dl           <= 6'd0;
                  end else begin
                    repeat_count <= '0;
                    vote_count   <= '0;
                    if (!polarity) begin
                      polarity <= 1'b1;
                      dm       <= 5'd0;
                      dl       <= 6'd0;
                      if (!rounding) begin
                        cc_a         <= next_cc_a;
                        a_seen[keep] <= 1'b1;
                        cc           <= cc_b;
                      end
                    end else if (rounding) begin
                      // second pair one code up
                      if (cc == cc_base) begin
                        polarity <= 1'b0;
                        cc       <= cc_base + 4'd1;
                        dm       <= 5'b00001;
                        dl       <= 6'd0;
                      end else begin
                        phase <= PHASE_FINISH;
                      end
                    end else begin
                      cc_b         <= next_cc_b;
                      b_seen[keep] <= 1'b1;
                      if (bit_index == 3'd0) begin
                        // rounding sets from the mean, none at the top code
                        cc_base <= next_base;
                        if (next_base == 4'd15) begin
                          phase <= PHASE_FINISH;
                        end else begin
                          rounding <= 1'b1;
                          polarity <= 1'b0;
                          cc       <= next_base;
                          dm       <= 5'b00001;
                          dl       <= 6'd0;
                        end
                      end else begin
                        bit_index <= bit_index - 3'd1;
                        polarity  <= 1'b0;
                        cc        <= cc_a;
                        dm        <= 5'b00001;
                        dl        <= 6'd0;
                      end
                    end
                  end
                end
              endcase
            end
          end

          default: begin
            // resets are up since the last edge, so the plates may return; busy stays up through the
            // guard cycle, so that the analog sees the new codes while they are stored
            phase <= PHASE_CONVERT;
            cycle <= LAST_CYCLE;
            dm    <= 5'd0;
            dl    <= 6'd0;
            // the codes go to the always-on latches with a store, which an aborted search leaves out
            if (!aborted && (&trim_seen) && (&a_seen) && (&b_seen)) begin
              trim  <= trim_work;
              cc    <= cc_result;
              store <= 1'b1;
              calok <= 1'b1;
            end else begin
              trim  <= stored_trim;
              cc    <= stored_cc;
              store <= !aborted;
              calok <= 1'b0;
            end
          end
        endcase
      end
    end

endmodule
