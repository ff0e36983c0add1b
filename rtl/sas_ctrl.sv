// Conversion control of the sasskinlog channel.
//
// A start in Idle samples the TIA output for ten clocks, transfers it to the
// storage capacitor in three more, then runs four-clock cycles of share,
// pause with strobe, empty and pause. Each strobe that finds the storage above
// the threshold counts one code, the first that finds it below ends the
// conversion, and a count that would reach 224 returns 255.
//
// Switch phases that close or open on the rising edge come from rising-edge
// flops. The openings of `in` and `out` and both edges of the strobe come from
// falling-edge flops, half a clock away from the rising edges of the other
// flops. The supply is shared with logic that switches on either clock edge,
// so a supply edge can fall on or just before these edges too.

`timescale 1ns / 1ps

module sas_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       ph_in,
    output logic       ph_out,
    output logic       ph_ref,
    output logic       ph_share,
    output logic       ph_empty,
    output logic       strobe,
    output logic [7:0] code,
    output logic       eoc,
    output logic       busy
);

  localparam int SAMPLE_CLOCKS = 13;  // ten of sample, three of transfer
  localparam int LAST_COUNT = 223;
  localparam logic [7:0] OVER_RANGE = 8'd255;

  typedef enum logic [1:0] {
    IDLE,
    SAMPLE,
    CYCLE
  } state_t;

  // Phases within a cycle, as held between two rising edges
  localparam logic [1:0] SHARE = 2'd1, PAUSE_STROBE = 2'd2, EMPTY = 2'd3, PAUSE = 2'd0;

  state_t state;
  logic [3:0] timer;
  logic [1:0] phase;
  logic [7:0] count;

  // Rising edge: sequence, count, rising-edge phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      timer    <= '0;
      phase    <= PAUSE;
      count    <= '0;
      code     <= '0;
      eoc      <= 1'b0;
      busy     <= 1'b0;
      ph_ref   <= 1'b1;
      ph_share <= 1'b1;
      ph_empty <= 1'b1;
    end else begin
      eoc <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state    <= SAMPLE;
            timer    <= 4'd1;
            count    <= '0;
            busy     <= 1'b1;
            ph_ref   <= 1'b0;
            ph_share <= 1'b0;
          end
        end

        SAMPLE: begin
          timer <= timer + 4'd1;
          if (timer == 4'(SAMPLE_CLOCKS - 1)) begin
            ph_ref   <= 1'b1;
            ph_empty <= 1'b0;
          end
          if (timer == 4'(SAMPLE_CLOCKS)) begin
            state    <= CYCLE;
            phase    <= SHARE;
            ph_share <= 1'b1;
          end
        end

        CYCLE: begin
          phase <= phase + 2'd1;
          case (phase)
            SHARE: ph_share <= 1'b0;
            EMPTY: ph_empty <= 1'b0;
            PAUSE: ph_share <= 1'b1;
            PAUSE_STROBE: begin
              ph_empty <= 1'b1;

              // The latch has had half a clock to resolve, so one flop is enough.
              if (cmp && count != 8'(LAST_COUNT)) begin
                count <= count + 8'd1;
              end else begin
                code     <= cmp ? OVER_RANGE : count;
                eoc      <= 1'b1;
                busy     <= 1'b0;
                state    <= IDLE;
                ph_share <= 1'b1;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Falling edge: sample switches and strobe
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph_in  <= 1'b0;
      ph_out <= 1'b0;
      strobe <= 1'b0;
    end else begin
      ph_in  <= state == SAMPLE && timer < 4'd10;
      ph_out <= state == SAMPLE && timer < 4'd11;
      strobe <= state == CYCLE && phase == PAUSE_STROBE;
    end
  end

endmodule
