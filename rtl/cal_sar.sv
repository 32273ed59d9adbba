// Start-up feedthrough calibration controller: two offset-cancelling binary searches of the trim DAC code.
`timescale 1ns/1ps

module cal_sar (
  input  logic       clk,     // CAL_CLK
  input  logic       rst_n,   // CAL_RSTN
  input  logic       start,   // CAL_START
  input  logic       cmp,     // comparator decision, held by its SR latch
  output logic [6:0] code,    // CAL_CODE
  output logic       cmp_en,
  output logic       cmp_ck,
  output logic       swap,
  output logic       done,    // CAL_DONE
  output logic       oor      // CAL_OOR
);

  localparam logic [6:0] CENTRE = 7'd64;

  typedef enum logic [1:0] {IDLE, ARM, SEARCH} state_t;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // HOLD-OFF
  // CAL_START is ignored for 64 clocks after reset release, while the bias and the DAC unit gate settle.
  logic [5:0] hold_count;
  logic       ready;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_count <= '0;
      ready      <= 1'b0;
    end else if (!ready) begin
      hold_count <= hold_count + 6'd1;
      ready      <= &hold_count;
    end

  // START SYNCHRONISER
  // The stages reset low, so a pin already high at reset release reads as a rising edge.
  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_sync <= '0;
    else          start_sync <= {start_sync[1:0], start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  // SEARCH
  state_t     state;
  logic [2:0] bit_index;
  logic       evaluate;     // the trial code is applied and the comparator strobes in this clock
  logic       second;       // search B running
  logic       phase;        // comparator inputs swapped, decisions inverted
  logic       pending;
  logic [6:0] result_a;
  logic       keep;
  logic [6:0] trial_bit;
  logic [6:0] decided;
  logic [7:0] sum;

  assign swap      = phase;
  assign keep      = cmp ^ phase;
  assign trial_bit = 7'd1 << bit_index;
  assign decided   = keep ? code : (code & ~trial_bit);
  assign sum       = {1'b0, result_a} + {1'b0, decided} + 8'd1;

  function automatic logic at_rail(input logic [6:0] value);
    return (value == 7'd0) || (value == 7'd127);
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      code      <= CENTRE;
      bit_index <= 3'd6;
      evaluate  <= 1'b0;
      second    <= 1'b0;
      phase     <= 1'b0;
      pending   <= 1'b0;
      result_a  <= CENTRE;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
      oor       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (ready && pending) begin
            state   <= ARM;
            pending <= 1'b0;
            code    <= CENTRE;
            cmp_en  <= 1'b1;
            done    <= 1'b0;
            oor     <= 1'b0;
          end else if (start_edge) begin
            pending <= 1'b1;
          end
        end

        ARM: begin
          state     <= SEARCH;
          code      <= CENTRE;
          bit_index <= 3'd6;
          evaluate  <= 1'b1;
        end

        default: begin
          if (!evaluate) begin
            bit_index <= bit_index - 3'd1;
            code      <= code | (trial_bit >> 1);
            evaluate  <= 1'b1;
          end else begin
            evaluate <= 1'b0;
            code     <= decided;
            if (bit_index == 3'd0) begin
              if (!second) begin
                state    <= ARM;
                result_a <= decided;
                second   <= 1'b1;
                phase    <= 1'b1;
              end else begin
                state  <= IDLE;
                code   <= sum[7:1];
                oor    <= at_rail(result_a) || at_rail(decided);
                second <= 1'b0;
                phase  <= 1'b0;
                cmp_en <= 1'b0;
                done   <= 1'b1;
              end
            end
          end
        end
      endcase
    end

  // STROBE
  // cmp_ck is high in the second half of each evaluating clock. Its two inputs change on opposite clock edges, so
  // the gate never sees both move at once and the strobe cannot glitch.
  logic strobe;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) strobe <= 1'b0;
    else          strobe <= evaluate;

  assign cmp_ck = evaluate & strobe;

endmodule
