`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned RELEASE_CYCLES = 58,
    parameter int unsigned SOFT_CYCLES    = 63,
    parameter int unsigned GOOD_CYCLES    = 278,
    parameter int unsigned STOP_CYCLES    = 400
) (
    input  logic [1:0] pins_in,
    output logic [4:0] pins_out
);

  // pins_in = {clk, en}; pins_out = {bias_en, ea_en, drv_en, ss_en, pgood}
  logic clk, en;
  assign clk = pins_in[1];
  assign en  = pins_in[0];

  typedef enum logic [2:0] {
    OFF   = 3'd0,
    BIAS  = 3'd1,
    DRIVE = 3'd2,
    SOFT  = 3'd3,
    READY = 3'd4,
    STOP  = 3'd5
  } state_t;

  state_t state;
  logic [8:0] count;
  logic [1:0] en_sync;

  // enable synchroniser
  always_ff @(posedge clk) en_sync <= {en_sync[0], en};

  wire en_s = en_sync[1];
  wire count_done_release = (count == 9'(RELEASE_CYCLES));
  wire count_done_soft    = (count == 9'(SOFT_CYCLES));
  wire count_done_good    = (count == 9'(GOOD_CYCLES));
  wire count_done_stop    = (count == 9'(STOP_CYCLES));

  // no power-on reset: with EN low every state, unknown ones included, ends in OFF
  always_ff @(posedge clk) begin
    case (state)
      OFF: begin
        count <= '0;
        if (en_s) state <= BIAS;
        else state <= OFF;
      end
      BIAS: begin
        count <= count + 9'd1;
        if (!en_s) begin
          state <= STOP;
          count <= '0;
        end else if (count_done_release) state <= DRIVE;
      end
      DRIVE: begin
        count <= count + 9'd1;
        if (!en_s) begin
          state <= STOP;
          count <= '0;
        end else if (count_done_soft) state <= SOFT;
      end
      SOFT: begin
        count <= count + 9'd1;
        if (!en_s) begin
          state <= STOP;
          count <= '0;
        end else if (count_done_good) state <= READY;
      end
      READY: begin
        count <= '0;
        if (!en_s) state <= STOP;
      end
      STOP: begin
        count <= count + 9'd1;
        if (count_done_stop) begin
          state <= OFF;
          count <= '0;
        end
      end
      default: begin
        state <= OFF;
        count <= '0;
      end
    endcase
  end

  logic bias_en, ea_en, drv_en, ss_en, pgood;

  always_comb begin
    bias_en = (state == BIAS) || (state == DRIVE) || (state == SOFT) || (state == READY) || (state == STOP);
    ea_en   = (state == DRIVE) || (state == SOFT) || (state == READY) || (state == STOP);
    drv_en  = (state == DRIVE) || (state == SOFT) || (state == READY) || (state == STOP);
    ss_en   = (state == SOFT) || (state == READY);
    // pgood drops with the pin itself, ahead of the synchroniser
    pgood   = (state == READY) && en;
  end

  assign pins_out = {bias_en, ea_en, drv_en, ss_en, pgood};

endmodule
