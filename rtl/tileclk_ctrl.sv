// Control logic of the tile clock, clocked by REF.
// After reset it starts the bias, waits, enables the ring and calibrates every DVFS point by
// counting DIV edges in gated windows: band, then VPRE code, then the integral pump code from
// two counts with the preset open, one without and one after a pump pulse. It
// stores the codes, closes the loop at the requested point, watches the DIV minus REF count
// for lock, and runs hops. The only logic on DIV is the window counter, whose gate crosses on
// two flops and whose result is read only after the gate has closed. The band output never
// closes and opens bank bits on the same edge while the ring runs.

// The search keeps VPRE_MARGIN codes clear of each end of the VINT window. At tt the ring moves
// 0.45 to 0.56% a code at the lock points, so 8 codes hold about 4% of drift less one count.
// The ring drifts by 19 to 28% between 0 and 100 C, which no margin inside the window holds, so
// a point loses lock on the way and is searched again (control logic document, Inner VPRE limits).
module tileclk_ctrl #(
  parameter int unsigned BIAS_WAIT = 1024,
  parameter int unsigned VPRE_MARGIN = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       hop_req,
  input  logic [2:0] hop_point,
  output logic [3:0] band,
  output logic [2:0] m_sel,
  output logic [3:0] icp,
  output logic [5:0] vpre,
  output logic       en_bias,
  output logic       en_ring,
  output logic       en_loop,
  output logic       preset,
  output logic       div_rst,
  output logic       pfd_clr,
  output logic       locked,
  output logic       cal_fail
);

  localparam int unsigned LAST_POINT = 4;
  localparam logic [5:0] VPRE_LOW = 6'(VPRE_MARGIN);
  localparam logic [5:0] VPRE_HIGH = 6'(63 - VPRE_MARGIN);
  localparam logic [11:0] SHORT_TARGET = 12'd256;
  localparam logic [11:0] LONG_TARGET = 12'd1024;
  localparam logic [3:0] ICP_CAL = 4'd8;
  localparam int unsigned PUMP_CYCLES = 5;      // UP runs from the second REF edge, so 4 TREF of charge
  localparam int unsigned PRESET_WAIT = 8;
  localparam int unsigned SKIP_CYCLES = 8;
  localparam int unsigned DRAIN_LIMIT = 32;
  localparam int unsigned RING_OFF_CYCLES = 8;
  localparam int unsigned RING_START_CYCLES = 32;
  localparam logic [1:0] RING_RETRIES = 2'd2;
  localparam int unsigned LOCK_WINDOWS = 4;

  // reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic ref_reset_n;
  logic div_reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_reset_n = ref_reset_sync[1];
  assign div_reset_n = div_reset_sync[1];

  // Hop requests may come from another clock, so both request and point cross on two flops.
  // The point must be steady from the request's rise until the hop is done.
  logic [1:0] hop_req_sync;
  logic [2:0] hop_point_meta, hop_point_sync;
  logic hop_request;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      hop_req_sync <= '0;
      hop_point_meta <= '0;
      hop_point_sync <= '0;
    end else begin
      hop_req_sync <= {hop_req_sync[0], hop_req};
      hop_point_meta <= hop_point;
      hop_point_sync <= hop_point_meta;
    end

  assign hop_request = hop_req_sync[1];

  // window gate, launched on the falling REF edge
  logic window_request;
  logic window_gate;

  // A locked DIV edge sits on the rising REF edge, so the gate changes half a period away
  // from it and every window of a locked loop counts the same edges.
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) window_gate <= 1'b0;
    else window_gate <= window_request;

  // DIV domain counter
  logic gate_meta, gate, gate_open;
  logic [11:0] div_count;

  always_ff @(posedge div_clk or negedge div_reset_n)
    if (!div_reset_n) begin
      gate_meta <= 1'b0;
      gate <= 1'b0;
      gate_open <= 1'b0;
      div_count <= '0;
    end else begin
      gate_meta <= window_gate;
      gate <= gate_meta;
      gate_open <= gate;
      if (gate && !gate_open) div_count <= 12'd1;
      else if (gate && !(&div_count)) div_count <= div_count + 12'd1;
    end

  // counter state back on REF
  logic ack_meta, ack;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      ack_meta <= 1'b0;
      ack <= 1'b0;
    end else begin
      ack_meta <= gate_open;
      ack <= ack_meta;
    end

  // window engine
  typedef enum logic [1:0] {W_IDLE, W_CLEAR, W_OPEN, W_DRAIN} window_state_t;

  window_state_t window_state;
  logic [10:0] window_timer;
  logic window_long;
  logic window_clean;
  logic window_seen;
  logic window_start;
  logic window_start_long;
  logic window_abort;
  logic window_done;
  logic [11:0] window_count;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      window_state <= W_IDLE;
      window_timer <= '0;
      window_long <= 1'b0;
      window_clean <= 1'b0;
      window_seen <= 1'b0;
      window_request <= 1'b0;
      window_done <= 1'b0;
      window_count <= '0;
    end else begin
      window_done <= 1'b0;
      if (window_abort) begin
        window_state <= W_IDLE;
        window_request <= 1'b0;
      end else begin
        case (window_state)
          W_IDLE:
            if (window_start) begin
              window_long <= window_start_long;
              window_timer <= '0;
              window_state <= W_CLEAR;
            end

          // the previous gate must have closed, or DIV must have stopped
          W_CLEAR:
            if (!ack || window_timer == 11'(DRAIN_LIMIT - 1)) begin
              window_clean <= !ack;
              window_seen <= 1'b0;
              window_timer <= '0;
              window_request <= 1'b1;
              window_state <= W_OPEN;
            end else begin
              window_timer <= window_timer + 11'd1;
            end

          W_OPEN: begin
            if (ack) window_seen <= 1'b1;
            if (window_timer == (window_long ? 11'(LONG_TARGET - 1) : 11'(SHORT_TARGET - 1))) begin
              window_request <= 1'b0;
              window_timer <= '0;
              window_state <= W_DRAIN;
            end else begin
              window_timer <= window_timer + 11'd1;
            end
          end

          // A gate that never opened is a stopped ring and reads zero. A gate that stays open
          // past the limit has lost its DIV edges, so its count no longer moves.
          W_DRAIN:
            if (!ack || window_timer == 11'(DRAIN_LIMIT - 1)) begin
              window_count <= (window_seen && window_clean) ? div_count : 12'd0;
              window_done <= 1'b1;
              window_state <= W_IDLE;
            end else begin
              window_timer <= window_timer + 11'd1;
            end

          default: window_state <= W_IDLE;
        endcase
      end
    end

  // main sequence
  typedef enum logic [4:0] {
    S_BIAS, S_HOLD, S_SKIP, S_COUNT, S_EVAL, S_RING_OFF, S_RING_ON, S_PUMP, S_PUMP_SHUT,
    S_DIVIDE, S_NEXT, S_PARK, S_CLOSE, S_RUN, S_HOP_PRESET, S_HOP_HOLD
  } state_t;

  typedef enum logic [2:0] {ST_TOP, ST_LOW, ST_MID, ST_FINE_LOW, ST_FINE_HIGH, ST_C0, ST_C1} step_t;

  state_t state;
  step_t step;
  logic [10:0] timer;
  logic [2:0] point;
  logic [2:0] target;
  logic sweep;
  logic [1:0] retries;

  // trial codes and counts
  logic [3:0] trial_band;
  logic [5:0] trial_vpre;
  logic trial_long;
  logic have_previous;
  logic [11:0] previous_top;
  logic [11:0] count_top;
  logic [5:0] code_below, code_above;
  logic [11:0] count_below, count_above;
  logic [11:0] fine_below;
  logic [5:0] chosen_vpre;
  logic [11:0] count_c0;
  logic [20:0] remainder, divisor;
  logic [3:0] quotient;

  // register block
  logic [LAST_POINT:0][3:0] store_band;
  logic [LAST_POINT:0][5:0] store_vpre;
  logic [LAST_POINT:0][3:0] store_icp;
  logic [LAST_POINT:0] store_ok;

  // lock detection
  logic signed [9:0] total;
  logic signed [9:0] reference;
  logic [2:0] good_windows;

  function automatic logic point_ready(input logic [2:0] p, input logic [LAST_POINT:0] ok);
    point_ready = (p <= 3'(LAST_POINT)) ? ok[p] : 1'b0;
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  // A bank switch that closes pulls its floating plate to VSS and kicks the ring nodes that are
  // high, which shortened one period to 91% when bits opened on the same edge (9 to 6 at tt).
  // So the closing bits go first, with the code at the OR of both, and the opening ones a REF
  // period later, when the kick has landed on the slowest of the three bands.
  function automatic logic [3:0] band_step(input logic [3:0] now, input logic [3:0] goal);
    band_step = ((goal & ~now) != 4'd0) ? (now | goal) : goal;
  endfunction

  // window result against the lock reference
  logic [11:0] run_count;
  logic signed [12:0] run_step;
  logic signed [12:0] run_sum;
  logic signed [9:0] total_next;
  logic signed [10:0] moved;
  logic [10:0] lock_distance;
  logic hop_wanted;

  always_comb begin
    run_count = window_count;
    run_step = $signed({1'b0, run_count}) - 13'sd256;
    run_sum = run_step + 13'(total);
    if (run_sum > 13'sd511) total_next = 10'sd511;
    else if (run_sum < -13'sd511) total_next = -10'sd511;
    else total_next = 10'(run_sum);
    moved = 11'(total_next) - 11'(reference);
    lock_distance = (moved < 0) ? 11'(-moved) : 11'(moved);
    hop_wanted = hop_request && hop_point_sync != point && point_ready(hop_point_sync, store_ok);
  end

  // window requests
  always_comb begin
    window_start = 1'b0;
    window_start_long = trial_long;
    window_abort = 1'b0;
    if (state == S_COUNT && window_state == W_IDLE && !window_done) window_start = 1'b1;
    if (state == S_RUN && window_state == W_IDLE && !window_done && !hop_wanted) begin
      window_start = 1'b1;
      window_start_long = 1'b0;
    end
    if (state == S_RUN && hop_wanted) window_abort = 1'b1;
  end

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state <= S_BIAS;
      step <= ST_TOP;
      timer <= '0;
      point <= '0;
      target <= '0;
      sweep <= 1'b1;
      retries <= '0;
      trial_band <= 4'd15;
      trial_vpre <= VPRE_HIGH;
      trial_long <= 1'b0;
      have_previous <= 1'b0;
      previous_top <= '0;
      count_top <= '0;
      code_below <= '0;
      code_above <= '0;
      count_below <= '0;
      count_above <= '0;
      fine_below <= '0;
      chosen_vpre <= '0;
      count_c0 <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      store_band <= '0;
      store_vpre <= '0;
      store_icp <= '0;
      store_ok <= '0;
      total <= '0;
      reference <= '0;
      good_windows <= '0;
      band <= 4'd15;
      m_sel <= '0;
      icp <= '0;
      vpre <= '0;
      en_bias <= 1'b0;
      en_ring <= 1'b0;
      en_loop <= 1'b0;
      preset <= 1'b0;
      div_rst <= 1'b1;
      pfd_clr <= 1'b1;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      case (state)
        // bias settles with REF running
        S_BIAS: begin
          en_bias <= 1'b1;
          if (timer == 11'(BIAS_WAIT)) begin
            en_ring <= 1'b1;
            point <= '0;
            sweep <= 1'b1;
            retries <= '0;
            have_previous <= 1'b0;
            trial_band <= 4'd15;
            trial_vpre <= VPRE_HIGH;
            trial_long <= 1'b0;
            step <= ST_TOP;
            timer <= '0;
            state <= S_HOLD;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // trial: codes applied with the counter held, then released and counted
        S_HOLD: begin
          band <= band_step(band, trial_band);
          vpre <= trial_vpre;
          m_sel <= point;
          icp <= ICP_CAL;
          preset <= 1'b1;
          div_rst <= 1'b1;
          pfd_clr <= 1'b1;
          en_loop <= 1'b0;
          if (timer == 11'(PRESET_WAIT - 1)) begin
            timer <= '0;
            if (step == ST_C0 || step == ST_C1) state <= S_PUMP;
            else state <= S_SKIP;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        S_SKIP: begin
          div_rst <= 1'b0;
          if (timer == 11'(SKIP_CYCLES - 1)) begin
            timer <= '0;
            state <= S_COUNT;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        S_COUNT:
          if (window_done) state <= S_EVAL;

        S_EVAL:
          if (window_count == 12'd0) begin
            // a stopped ring is restarted from its enable, then the trial is repeated
            if (retries == RING_RETRIES) begin
              state <= S_NEXT;
              cal_fail <= 1'b1;
              store_ok[point] <= 1'b0;
            end else begin
              retries <= retries + 2'd1;
              timer <= '0;
              state <= S_RING_OFF;
            end
          end else begin
            timer <= '0;
            state <= S_HOLD;
            case (step)
              // slowest band that reaches the target at the upper inner code
              ST_TOP:
                if (have_previous && window_count <= previous_top) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else if (window_count >= SHORT_TARGET) begin
                  count_top <= window_count;
                  trial_vpre <= VPRE_LOW;
                  step <= ST_LOW;
                end else if (trial_band == 4'd0) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else begin
                  previous_top <= window_count;
                  have_previous <= 1'b1;
                  trial_band <= trial_band - 4'd1;
                end

              ST_LOW:
                if (window_count >= count_top) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else if (window_count >= SHORT_TARGET) begin
                  chosen_vpre <= VPRE_LOW;
                  trial_vpre <= VPRE_LOW;
                  trial_long <= 1'b1;
                  step <= ST_C0;
                end else begin
                  code_below <= VPRE_LOW;
                  code_above <= VPRE_HIGH;
                  count_below <= window_count;
                  count_above <= count_top;
                  trial_vpre <= 6'((7'(VPRE_LOW) + 7'(VPRE_HIGH)) >> 1);
                  step <= ST_MID;
                end

              // bisection; a count outside its neighbours by more than one is not believed
              ST_MID:
                if (13'(window_count) + 13'd1 < 13'(count_below) || 13'(window_count) > 13'(count_above) + 13'd1) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else if (window_count >= SHORT_TARGET) begin
                  code_above <= trial_vpre;
                  count_above <= window_count;
                  if (trial_vpre - code_below > 6'd1) begin
                    trial_vpre <= 6'((7'(code_below) + 7'(trial_vpre)) >> 1);
                  end else begin
                    trial_vpre <= code_below;
                    trial_long <= 1'b1;
                    step <= ST_FINE_LOW;
                  end
                end else begin
                  code_below <= trial_vpre;
                  count_below <= window_count;
                  if (code_above - trial_vpre > 6'd1) begin
                    trial_vpre <= 6'((7'(trial_vpre) + 7'(code_above)) >> 1);
                  end else begin
                    trial_vpre <= trial_vpre;
                    trial_long <= 1'b1;
                    step <= ST_FINE_LOW;
                  end
                end

              ST_FINE_LOW: begin
                fine_below <= window_count;
                trial_vpre <= code_above;
                step <= ST_FINE_HIGH;
              end

              // nearer of the two neighbouring codes, the lower one on a tie
              ST_FINE_HIGH:
                if (13'(window_count) + 13'd4 < 13'(fine_below)) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else begin
                  chosen_vpre <= (distance(fine_below, LONG_TARGET) <= distance(window_count, LONG_TARGET))
                                 ? code_below : code_above;
                  trial_vpre <= (distance(fine_below, LONG_TARGET) <= distance(window_count, LONG_TARGET))
                                ? code_below : code_above;
                  step <= ST_C0;
                end

              ST_C0: begin
                count_c0 <= window_count;
                step <= ST_C1;
              end

              ST_C1:
                if (window_count <= count_c0) begin
                  cal_fail <= 1'b1;
                  store_ok[point] <= 1'b0;
                  state <= S_NEXT;
                end else begin
                  // icp = floor(0.256 * c0 / step + 1/2) as (64 c0 + 125 step) / (250 step)
                  remainder <= 21'(64 * 21'(count_c0)) + 21'(125 * 21'(window_count - count_c0));
                  divisor <= 21'(250 * 21'(window_count - count_c0));
                  quotient <= '0;
                  state <= S_DIVIDE;
                end

              default: state <= S_NEXT;
            endcase
          end

        S_RING_OFF: begin
          en_ring <= 1'b0;
          if (timer == 11'(RING_OFF_CYCLES - 1)) begin
            timer <= '0;
            state <= S_RING_ON;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // both Ki counts must come from the same ring, so a restart repeats them from c0
        S_RING_ON: begin
          en_ring <= 1'b1;
          if (timer == 11'(RING_START_CYCLES - 1)) begin
            timer <= '0;
            if (step == ST_C1) begin
              step <= ST_C0;
              trial_vpre <= chosen_vpre;
            end
            state <= S_HOLD;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // Ki trial: preset open and divider held, UP only before c1. The two counts share
        // this timeline from the preset's release, so a leak from CINT cancels between them.
        S_PUMP: begin
          div_rst <= 1'b1;
          preset <= 1'b0;
          pfd_clr <= (step != ST_C1);
          icp <= ICP_CAL;
          if (timer == 11'(PUMP_CYCLES - 1)) begin
            timer <= '0;
            state <= S_PUMP_SHUT;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        S_PUMP_SHUT: begin
          pfd_clr <= 1'b1;
          state <= S_SKIP;
        end

        S_DIVIDE:
          if (remainder >= divisor && quotient != 4'd15) begin
            remainder <= remainder - divisor;
            quotient <= quotient + 4'd1;
          end else begin
            store_band[point] <= trial_band;
            store_vpre[point] <= chosen_vpre;
            store_icp[point] <= (quotient == 4'd0) ? 4'd1 : quotient;
            store_ok[point] <= 1'b1;
            state <= S_NEXT;
          end

        S_NEXT: begin
          retries <= '0;
          have_previous <= 1'b0;
          trial_vpre <= VPRE_HIGH;
          trial_long <= 1'b0;
          step <= ST_TOP;
          timer <= '0;
          if (sweep && point != 3'(LAST_POINT)) begin
            // targets rise with the point, so the search carries on from the last band found
            point <= point + 3'd1;
            trial_band <= store_ok[point] ? store_band[point] : 4'd15;
            state <= S_HOLD;
          end else begin
            sweep <= 1'b0;
            state <= S_PARK;
          end
        end

        S_PARK: begin
          en_loop <= 1'b0;
          pfd_clr <= 1'b1;
          if (point_ready(hop_point_sync, store_ok)) begin
            point <= hop_point_sync;
            timer <= '0;
            state <= S_CLOSE;
          end
        end

        S_CLOSE: begin
          band <= band_step(band, store_band[point]);
          m_sel <= point;
          icp <= store_icp[point];
          vpre <= store_vpre[point];
          preset <= 1'b1;
          div_rst <= 1'b1;
          pfd_clr <= 1'b1;
          en_loop <= 1'b0;
          locked <= 1'b0;
          if (timer == 11'(PRESET_WAIT - 1)) begin
            timer <= '0;
            state <= S_RUN;
            total <= '0;
            reference <= '0;
            good_windows <= '0;
            // counter and PFD restart on this one edge
            preset <= 1'b0;
            div_rst <= 1'b0;
            pfd_clr <= 1'b0;
            en_loop <= 1'b1;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // closed loop: DIV minus REF totalled over back-to-back 256-cycle windows
        S_RUN:
          if (hop_wanted) begin
            target <= hop_point_sync;
            timer <= '0;
            pfd_clr <= 1'b1;
            en_loop <= 1'b0;
            preset <= 1'b1;
            vpre <= store_vpre[hop_point_sync];
            // downward hops close the slower band's bits before VINT moves
            if (hop_point_sync < point) band <= band | store_band[hop_point_sync];
            state <= S_HOP_PRESET;
          end else if (window_done) begin
            total <= total_next;
            if (locked) begin
              if (lock_distance > 11'd2) begin
                locked <= 1'b0;
                sweep <= 1'b0;
                retries <= '0;
                have_previous <= 1'b0;
                trial_band <= 4'd15;
                trial_vpre <= VPRE_HIGH;
                trial_long <= 1'b0;
                step <= ST_TOP;
                timer <= '0;
                state <= S_HOLD;
              end
            end else if (lock_distance <= 11'd1) begin
              if (good_windows == 3'(LOCK_WINDOWS - 1)) locked <= 1'b1;
              else good_windows <= good_windows + 3'd1;
            end else begin
              reference <= total_next;
              good_windows <= '0;
            end
          end

        // An upward hop closes its bits in the last preset cycle and opens the others with the
        // counter held, so the hop keeps its length.
        S_HOP_PRESET: begin
          if (target < point) band <= store_band[target];
          else if (timer == 11'(PRESET_WAIT - 2)) band <= band | store_band[target];
          if (timer == 11'(PRESET_WAIT - 1)) begin
            timer <= '0;
            div_rst <= 1'b1;
            band <= store_band[target];
            m_sel <= target;
            icp <= store_icp[target];
            point <= target;
            state <= S_HOP_HOLD;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // The DIV edge lost while the counter is held would move the total by one, so the
        // total and its reference start again from zero when the pump comes back.
        S_HOP_HOLD: begin
          div_rst <= 1'b0;
          pfd_clr <= 1'b0;
          preset <= 1'b0;
          en_loop <= 1'b1;
          total <= '0;
          reference <= '0;
          good_windows <= '0;
          state <= S_RUN;
        end

        default: state <= S_BIAS;
      endcase
    end

endmodule
