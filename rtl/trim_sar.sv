// Successive-approximation search that trims the LNA tail current at power-up.
`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       cmp,
  output logic [3:0] trim,
  output logic       done
);

  localparam logic [3:0] CODE_RESET = 4'b1000;
  localparam logic [3:0] ARM_CLOCKS = 4'd8;
  // Eight clocks of settling, then two more while cmp crosses the synchronizer.
  localparam logic [3:0] BIT_CLOCKS = 4'd10;

  typedef enum logic [1:0] {
    ARMING,
    SETTLING,
    FINISHED
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [3:0] probe;          // one-hot bit under test
  logic       ready_meta, ready_sync;
  logic       cmp_meta, cmp_sync;

  // SYNCHRONIZERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
      cmp_meta   <= cmp;
      cmp_sync   <= cmp_meta;
    end
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ARMING;
      count <= '0;
      probe <= CODE_RESET;
      trim  <= CODE_RESET;
      done  <= 1'b0;
    end else if (!ready_sync) begin
      state <= ARMING;
      count <= '0;
      probe <= CODE_RESET;
      trim  <= CODE_RESET;
      done  <= 1'b0;
    end else begin
      case (state)
        ARMING: begin
          if (count == ARM_CLOCKS - 1) begin
            state <= SETTLING;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLING: begin
          if (count == BIT_CLOCKS - 1) begin
            count <= '0;
            if (probe[0]) begin
              trim  <= cmp_sync ? (trim & ~probe) : trim;
              done  <= 1'b1;
              state <= FINISHED;
            end else begin
              trim  <= (cmp_sync ? (trim & ~probe) : trim) | (probe >> 1);
              probe <= probe >> 1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        default: begin
          state <= FINISHED;
        end
      endcase
    end
  end

endmodule
