// Calibration sequencer of kerquad: two output offset searches, then two x offset searches, each pair's mean applied in half steps.
`timescale 1ns / 1ps
module kerquad_sar #(
    parameter int WAKE = 20,     // core settling before the first search
    parameter int SETTLE = 3,    // cycles per trial code before its strobe, offset searches
    parameter int XSETTLE = 3,   // the same for the x searches, and after each reference change
    parameter int RELEASE = 8,   // input switches back to signal before ready
    parameter int OK_HOLD = 8    // cycles bias_ok must stay high
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       decision,  // comparator: trimmed output above its threshold (swap low)
    output logic [5:0] trim,
    output logic       trim_half, // half-weight bit, applied result only
    output logic [5:0] xtrim,
    output logic       xtrim_half,
    output logic       core_en,
    output logic       cal,       // input switches to vcm
    output logic       swap,      // comparator inputs exchanged
    output logic       strobe,
    output logic       ref_pos,   // y reference at +Yref
    output logic       ref_neg,   // y reference at -Yref
    output logic       ready
);

  typedef enum logic [3:0] {
    IDLE, WAKING, TRIAL, DECIDE, EXCHANGE, AVERAGE, TURN, RELEASING, DONE
  } state_t;

  // searches in order
  typedef enum logic [1:0] {
    OFFSET_STRAIGHT, OFFSET_EXCHANGED, X_POSITIVE, X_NEGATIVE
  } search_t;

  localparam int COUNT_BITS = 6;

  // SYNCHRONISERS
  logic [1:0] en_sync, ok_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_sync <= '0;
      ok_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      ok_sync <= {ok_sync[0], bias_ok};
    end

  logic enabled, biased;
  assign enabled = en_sync[1];
  assign biased  = ok_sync[1];

  // BIAS_OK HOLD
  logic [3:0] ok_count;
  logic       ok_held;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ok_count <= '0;
    else if (!biased) ok_count <= '0;
    else if (!ok_held) ok_count <= ok_count + 1'b1;
  assign ok_held = ok_count >= OK_HOLD[3:0];

  // SEQUENCE
  state_t                state;
  search_t               search;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            bit_index;
  logic [5:0]            code, xcode, first_code;
  logic                  code_half, xcode_half;
  logic [5:0]            active;
  logic [6:0]            sum;
  logic                  keep;
  logic                  x_phase;
  logic [COUNT_BITS-1:0] settle_last;

  assign x_phase     = search == X_POSITIVE || search == X_NEGATIVE;
  assign active      = x_phase ? xcode : code;
  assign settle_last = x_phase ? COUNT_BITS'(XSETTLE - 1) : COUNT_BITS'(SETTLE - 1);
  assign sum         = {1'b0, first_code} + {1'b0, active} + 7'd1;

  // A search keeps a bit while the output has not crossed the threshold. The offset trim raises
  // the output, the x trim lowers it at +Yref and raises it at -Yref, and the decision is
  // inverted while the comparator inputs are exchanged.
  always_comb
    case (search)
      OFFSET_STRAIGHT:  keep = !decision;
      OFFSET_EXCHANGED: keep = decision;
      X_POSITIVE:       keep = decision;
      default:          keep = !decision;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      search     <= OFFSET_STRAIGHT;
      count      <= '0;
      bit_index  <= 3'd5;
      code       <= 6'd32;
      xcode      <= 6'd32;
      code_half  <= 1'b0;
      xcode_half <= 1'b0;
      first_code <= '0;
      ref_pos    <= 1'b0;
      ref_neg    <= 1'b0;
    end else if (!enabled || !biased) begin
      state     <= IDLE;
      search    <= OFFSET_STRAIGHT;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= 6'd32;
      xcode     <= 6'd32;
      code_half  <= 1'b0;
      xcode_half <= 1'b0;
      ref_pos   <= 1'b0;
      ref_neg   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= WAKING;
          count <= '0;
        end

        WAKING:
          if (count >= WAKE - 1 && ok_held) begin
            state     <= TRIAL;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= 6'd32;
          end else if (count < WAKE - 1) count <= count + 1'b1;

        TRIAL:
          if (count == settle_last) begin
            state <= DECIDE;
            count <= '0;
          end else count <= count + 1'b1;

        // decision is taken at the edge that ends the strobe cycle
        DECIDE: begin
          logic [5:0] kept;
          kept = keep ? active : active & ~(6'd1 << bit_index);
          count <= '0;
          if (bit_index != 3'd0) begin
            if (x_phase) xcode <= kept | (6'd1 << (bit_index - 1'b1));
            else code <= kept | (6'd1 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            state     <= TRIAL;
          end else
            case (search)
              OFFSET_STRAIGHT: begin
                first_code <= kept;
                code       <= 6'd32;
                search     <= OFFSET_EXCHANGED;
                state      <= EXCHANGE;
              end
              OFFSET_EXCHANGED: begin
                code  <= kept;
                state <= AVERAGE;
              end
              X_POSITIVE: begin
                first_code <= kept;
                xcode      <= 6'd32;
                search     <= X_NEGATIVE;
                ref_pos    <= 1'b0;
                ref_neg    <= 1'b1;
                state      <= TURN;
              end
              default: begin
                xcode <= kept;
                state <= AVERAGE;
              end
            endcase
        end

        EXCHANGE:
          if (count == SETTLE - 1) begin
            state     <= TRIAL;
            count     <= '0;
            bit_index <= 3'd5;
          end else count <= count + 1'b1;

        // Both searches end at or below their crossings, so c1 + c2 + 1 in half steps lies within
        // half a step of the mean crossing. The half bit stays low while searching.
        AVERAGE: begin
          count <= '0;
          if (!x_phase) begin
            code      <= sum[6:1];
            code_half <= sum[0];
            search    <= X_POSITIVE;
            ref_pos   <= 1'b1;
            state     <= TURN;
          end else begin
            xcode      <= sum[6:1];
            xcode_half <= sum[0];
            ref_neg    <= 1'b0;
            state      <= RELEASING;
          end
        end

        // the reference settles, with the x trim at mid code
        TURN:
          if (count == XSETTLE - 1) begin
            state     <= TRIAL;
            count     <= '0;
            bit_index <= 3'd5;
          end else count <= count + 1'b1;

        RELEASING:
          if (count == RELEASE - 1) state <= DONE;
          else count <= count + 1'b1;

        DONE: ;

        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  assign trim       = code;
  assign trim_half  = code_half;
  assign xtrim      = xcode;
  assign xtrim_half = xcode_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      core_en <= 1'b0;
      cal     <= 1'b1;
      swap    <= 1'b0;
      strobe  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      core_en <= enabled && biased && state != IDLE;
      cal     <= !(state == RELEASING || state == DONE);
      swap    <= search == OFFSET_EXCHANGED;
      strobe  <= state == TRIAL && count == settle_last;
      ready   <= state == DONE;
    end

endmodule
