`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned RELEASE_CYCLES = 58,
    parameter int unsigned SOFT_CYCLES    = 63,
    parameter int unsigned GOOD_CYCLES    = 215,
    parameter int unsigned STOP_CYCLES    = 400
) (
    input  logic [2:0] pins_in,
    output logic [5:0] pins_out
);

  // pins_in = {power_on_reset, clk, en}; pins_out = {clk_en, bias_en, ea_en, drv_en, ss_en, pgood}
  logic power_on_reset, clk, en;
  assign power_on_reset = pins_in[2];
  assign clk            = pins_in[1];
  assign en             = pins_in[0];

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
  logic [6:0] age;
  logic [1:0] en_sync;
  logic [1:0] reset_sync;

  // synchronisers, cleared by the power-on reset itself
  always_ff @(posedge clk or posedge power_on_reset) begin
    if (power_on_reset) begin
      en_sync    <= '0;
      reset_sync <= '0;
    end else begin
      en_sync    <= {en_sync[0], en};
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  wire en_s  = en_sync[1];
  wire reset = !reset_sync[1];

  // cycles since the bias was enabled, held once the soft-start may be released
  wire age_release = (age == 7'(RELEASE_CYCLES));
  wire age_soft    = (age == 7'(SOFT_CYCLES));

  always_ff @(posedge clk or posedge reset) begin
    if (reset) age <= '0;
    else if (state == OFF) age <= '0;
    else if (!age_soft) age <= age + 7'd1;
  end

  wire count_good = (count == 9'(GOOD_CYCLES - 1));
  wire count_stop = (count == 9'(STOP_CYCLES));

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state <= OFF;
      count <= '0;
    end else begin
      count <= count + 9'd1;
      case (state)
        OFF: begin
          count <= '0;
          if (en_s) state <= BIAS;
        end

        // nothing is released yet, so a stop here is a plain power-down
        BIAS: begin
          if (!en_s) state <= OFF;
          else if (age_release) state <= DRIVE;
        end

        DRIVE: begin
          if (!en_s) begin
            state <= STOP;
            count <= '0;
          end else if (age_soft) begin
            state <= SOFT;
            count <= '0;
          end
        end

        SOFT: begin
          if (!en_s) begin
            state <= STOP;
            count <= '0;
          end else if (count_good) state <= READY;
        end

        READY: begin
          count <= '0;
          if (!en_s) state <= STOP;
        end

        // a return of EN resumes the wake-up from where the soft-start stands
        STOP: begin
          if (en_s) begin
            if (age_soft) state <= SOFT;
            else state <= DRIVE;
            count <= '0;
          end else if (count_stop) begin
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
  end

  logic clk_en, bias_en, ea_en, drv_en, ss_en, pgood;

  always_comb begin
    bias_en = (state == BIAS) || (state == DRIVE) || (state == SOFT) || (state == READY) || (state == STOP);
    ea_en   = (state == DRIVE) || (state == SOFT) || (state == READY) || (state == STOP);
    drv_en  = ea_en;
    ss_en   = (state == SOFT) || (state == READY);
    // pgood drops with the pin itself, ahead of the synchroniser
    pgood   = (state == READY) && en;
    // the clock gate opens on the pin and stays open until the state and the enable synchroniser are back at rest
    clk_en  = en || (state != OFF) || (en_sync != 2'b00);
  end

  assign pins_out = {clk_en, bias_en, ea_en, drv_en, ss_en, pgood};

endmodule
