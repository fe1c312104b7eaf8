`timescale 1ns / 1ps

module murmix_search #(
    parameter int WARM = 8,
    parameter int TAKE = 2,
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,
    input  logic [2:0] pins,
    input  logic       cmp,
    output logic [2:0] code,
    output logic       tone_en,
    output logic       det_en,
    output logic       sample,
    output logic       swap,
    output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    WARMUP,
    HOLD,
    STEP,
    FIRST,
    SECOND,
    FINISH
  } state_t;

  state_t state;
  logic [1:0] sync;
  logic [2:0] start;
  logic [2:0] best;
  logic [2:0] visit;
  logic [3:0] count;
  logic [2:0] applied;
  logic lower;
  logic measuring;
  logic toning;
  logic checked;
  logic holding;
  logic swapped;
  logic finished;

  function automatic logic [2:0] gray(input logic [2:0] index);
    return index ^ (index >> 1);
  endfunction

  // search is asynchronous to clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], search};

  wire running = sync[1];
  wire [2:0] next = visit + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      start <= 3'd0;
      best <= 3'd0;
      visit <= 3'd0;
      count <= 4'd0;
      applied <= 3'd0;
      lower <= 1'b0;
      measuring <= 1'b0;
      toning <= 1'b0;
      checked <= 1'b0;
      holding <= 1'b0;
      swapped <= 1'b0;
      finished <= 1'b0;
    end else if (!running) begin
      state <= IDLE;
      measuring <= 1'b0;
      toning <= 1'b0;
      checked <= 1'b0;
      holding <= 1'b0;
      swapped <= 1'b0;
      finished <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          start <= pins;
          best <= pins;
          applied <= pins;
          visit <= 3'd0;
          count <= 4'(WARM - 1);
          measuring <= 1'b1;
          toning <= 1'b0;
          checked <= 1'b0;
          state <= WARMUP;
        end

        // the detector starts with the tone off, the pins' code on the notch; its reading with
        // no tone is then held as the baseline
        WARMUP:
          if (count != 0) count <= count - 1'b1;
          else begin
            count <= 4'(TAKE - 1);
            holding <= 1'b1;
            state <= HOLD;
          end

        // the hold follows the baseline, then the reading of the best code so far
        HOLD:
          if (count != 0) count <= count - 1'b1;
          else begin
            holding <= 1'b0;
            if (!checked) begin
              // the tone starts, and the pins' code settles as a visit would
              toning <= 1'b1;
              count <= 4'(SETTLE - 1);
              state <= STEP;
            end else if (visit == 3'd7) begin
              measuring <= 1'b0;
              finished <= 1'b1;
              state <= FINISH;
            end else begin
              visit <= next;
              applied <= start ^ gray(next);
              count <= 4'(SETTLE - 1);
              state <= STEP;
            end
          end

        STEP:
          if (count != 0) count <= count - 1'b1;
          else state <= FIRST;

        // cmp of the compare at the last falling edge: high when the live reading is lower
        FIRST: begin
          lower <= cmp;
          swapped <= 1'b1;
          state <= SECOND;
        end

        // inputs swapped: low when the live reading is lower
        SECOND: begin
          swapped <= 1'b0;
          if (!checked) begin
            // the pins' code with the tone against the baseline: the tone is present unless both
            // compares say lower. with no tone, any bias of the decision either ends the search
            // here or keeps every visit from replacing the pins' code
            checked <= 1'b1;
            if (lower && !cmp) begin
              measuring <= 1'b0;
              finished <= 1'b1;
              state <= FINISH;
            end else begin
              count <= 4'(TAKE - 1);
              holding <= 1'b1;
              state <= HOLD;
            end
          end else if (lower && !cmp) begin
            best <= applied;
            count <= 4'(TAKE - 1);
            holding <= 1'b1;
            state <= HOLD;
          end else if (visit == 3'd7) begin
            applied <= best;
            measuring <= 1'b0;
            finished <= 1'b1;
            state <= FINISH;
          end else begin
            visit <= next;
            applied <= start ^ gray(next);
            count <= 4'(SETTLE - 1);
            state <= STEP;
          end
        end

        FINISH: ;

        default: state <= IDLE;
      endcase
    end
  end

  // search low or reset gives the pins' code with the tone off at once, without a clock
  wire active = search && running && state != IDLE;

  assign code = active ? applied : pins;
  assign tone_en = active && measuring && toning;
  assign det_en = active && measuring;
  assign sample = active && holding;
  assign swap = active && swapped;
  assign done = active && finished;

endmodule
