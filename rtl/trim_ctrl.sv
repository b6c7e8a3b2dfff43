// Threshold trim controller
module trim_ctrl #(
    parameter int SETTLE_CYCLES = 20,
    parameter int INJECT_PERIOD = 20,
    parameter int INJECT_HIGH = 10,
    parameter int INJECTIONS = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       inj,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done,
    output logic       underrange
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    INJECT,
    DECIDE
  } state_t;

  state_t      state;
  logic [4:0]  timer;
  logic [5:0]  shot;
  logic [6:0]  count;
  logic [6:0]  count_below;
  logic [6:0]  count_above;
  logic [1:0]  bit_index;
  logic        zero_check;
  logic        catch_clear;
  logic        caught;
  logic [1:0]  caught_sync;
  logic [1:0]  hit_sync;
  logic [1:0]  start_sync;
  logic        start_last;
  logic        start_edge;
  logic        seen;
  logic        half;
  logic [3:0]  decided;
  logic [6:0]  below;
  logic [6:0]  above;
  logic        nearer_above;

  // Catch a hit of any width
  // The catcher is clocked by hit itself and cleared from a register, so the clear has no glitch.
  always_ff @(posedge hit or posedge catch_clear)
    if (catch_clear) caught <= 1'b0;
    else caught <= 1'b1;

  // Synchronise the catcher, the hit level and start
  // The start flops reset to 1, so a start held high through a reset does not begin a trim.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      caught_sync <= 2'b00;
      hit_sync    <= 2'b00;
      start_sync  <= 2'b11;
      start_last  <= 1'b1;
    end else begin
      caught_sync <= {caught_sync[0], caught};
      hit_sync    <= {hit_sync[0], hit};
      start_sync  <= {start_sync[0], start};
      start_last  <= start_sync[1];
    end

  assign start_edge = start_sync[1] & ~start_last;

  // Count a hit caught during the injection, or one still high from before the clear
  assign seen = caught_sync[1] | hit_sync[1];

  // Half or more of 64 fired
  assign half = count[6] | count[5];

  // Clear the bit under test when the threshold is at or below the target
  always_comb begin
    decided = trim;
    if (half) decided[bit_index] = 1'b0;
  end

  // Choose the code above the result when its count lies nearer 32
  // The last test that kept its bit was at the result and the last that cleared one was at the
  // code above it, so their counts straddle 32. Without this step, noise on a threshold just
  // above the target ends the search one code lower, more than one LSB above the target.
  assign below = half ? count_below : count;
  assign above = half ? count : count_above;
  assign nearer_above = 8'(below) + 8'(above) < 8'd64;

  // Search from the MSB
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      shot        <= '0;
      count       <= '0;
      count_below <= '0;
      count_above <= '0;
      bit_index   <= 2'd3;
      zero_check  <= 1'b0;
      catch_clear <= 1'b1;
      inj         <= 1'b0;
      trim        <= 4'b0000;
      busy        <= 1'b0;
      done        <= 1'b0;
      underrange  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          catch_clear <= 1'b1;
          if (start_edge) begin
            state       <= SETTLE;
            timer       <= '0;
            count       <= '0;
            count_below <= '0;
            count_above <= '0;
            bit_index   <= 2'd3;
            zero_check  <= 1'b0;
            trim        <= 4'b1000;
            busy        <= 1'b1;
            done        <= 1'b0;
            underrange  <= 1'b0;
          end
        end

        // Wait for the DAC gate line and vthr after a code change
        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 5'(SETTLE_CYCLES - 2)) catch_clear <= 1'b1;
          if (timer == 5'(SETTLE_CYCLES - 1)) begin
            timer       <= '0;
            shot        <= '0;
            catch_clear <= 1'b0;
            inj         <= 1'b1;
            state       <= INJECT;
          end
        end

        // Fire the injections and sample each one as inj falls
        INJECT: begin
          timer <= timer + 1'b1;
          if (timer == 5'(INJECT_HIGH - 1)) begin
            inj <= 1'b0;
            if (seen) count <= count + 1'b1;
          end
          if (timer == 5'(INJECT_PERIOD - 2)) catch_clear <= 1'b1;
          if (timer == 5'(INJECT_PERIOD - 1)) begin
            timer       <= '0;
            catch_clear <= 1'b0;
            if (shot == 6'(INJECTIONS - 1)) begin
              catch_clear <= 1'b1;
              state       <= DECIDE;
            end else begin
              shot <= shot + 1'b1;
              inj  <= 1'b1;
            end
          end
        end

        // Keep or clear the bit, then test the next one
        DECIDE: begin
          count <= '0;
          timer <= '0;
          if (half) count_above <= count;
          else count_below <= count;
          if (zero_check) begin
            underrange <= half;
            if (!half && nearer_above) trim <= 4'b0001;
            busy       <= 1'b0;
            done       <= 1'b1;
            state      <= IDLE;
          end else if (bit_index == 2'd0) begin
            if (decided == 4'b0000) begin
              trim       <= decided;
              zero_check <= 1'b1;
              state      <= SETTLE;
            end else begin
              trim  <= (decided != 4'b1111 && nearer_above) ? decided + 1'b1 : decided;
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end
          end else begin
            trim                  <= decided | (4'b0001 << (bit_index - 1'b1));
            bit_index             <= bit_index - 1'b1;
            state                 <= SETTLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
