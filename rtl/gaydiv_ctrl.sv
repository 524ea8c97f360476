// Gaydiv controller

module gaydiv_ctrl #(
    parameter int N_WAKE = 11  // least cycles in WAKE: vcm, vsum, the CMFB and its servo settle (review R6)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       sgn,
    input  logic       rdy,
    output logic       trk,
    output logic       conv,
    output logic       cal,
    output logic       smp,
    output logic [4:0] t,
    output logic [7:0] dout,
    output logic       dsub,
    output logic       valid,
    output logic       ready
);

  typedef enum logic [1:0] {
    POWER_DOWN = 2'd0,
    WAKE       = 2'd1,
    CALIBRATE  = 2'd2,
    CONVERT    = 2'd3
  } state_t;

  // pd or reset clear everything at once.
  logic awake_n;
  assign awake_n = rst_n & ~pd;

  // Release of power-down, synchronised: asleep stays high for two rising edges after pd falls.
  logic [1:0] pd_sync;
  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) pd_sync <= 2'b11;
    else          pd_sync <= {pd_sync[0], 1'b0};
  logic asleep;
  assign asleep = pd_sync[1];

  // bias_ok crosses from the analog bias: two flops.
  logic [1:0] rdy_sync;
  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) rdy_sync <= 2'b00;
    else          rdy_sync <= {rdy_sync[0], rdy};

  state_t     state;
  logic [3:0] count;    // WAKE: cycles waited; CONVERT: cycle 0..9 of the conversion
  logic [2:0] bit_i;    // CALIBRATE: 5 = settling cycle, 4..0 = bit on trial
  logic [7:0] bits;     // decisions of the conversion under way

  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) begin
      state <= POWER_DOWN;
      count <= '0;
      bit_i <= '0;
      bits  <= '0;
      t     <= 5'd16;
      dout  <= '0;
      dsub  <= 1'b0;
      valid <= 1'b0;
      ready <= 1'b0;
    end else begin
      valid <= 1'b0;
      unique case (state)
        POWER_DOWN: begin
          ready <= 1'b0;
          count <= '0;
          if (!asleep) state <= WAKE;
        end
        WAKE: begin
          if (count != 4'(N_WAKE - 1)) count <= count + 4'd1;
          else if (rdy_sync[1]) begin
            state <= CALIBRATE;
            bit_i <= 3'd5;
            t     <= 5'b10000;
          end
        end
        CALIBRATE: begin
          if (bit_i == 3'd5) begin
            bit_i <= 3'd4;                      // settling cycle done: judge the MSB next
          end else begin
            if (!sgn) t[bit_i] <= 1'b0;         // trip below this midpoint: drop the bit
            if (bit_i == 3'd0) begin
              state <= CONVERT;
              count <= '0;
            end else begin
              t[bit_i-3'd1] <= 1'b1;            // next trial
              bit_i <= bit_i - 3'd1;
            end
          end
        end
        CONVERT: begin
          if (count == 4'd9) begin
            count <= '0;
            dout  <= bits;
            dsub  <= sgn;
            valid <= 1'b1;
            ready <= 1'b1;
          end else begin
            count <= count + 4'd1;
            if (count != 4'd0) bits[3'(4'd8 - count)] <= sgn;   // decision k = count: b(8-k)
          end
        end
        default: state <= POWER_DOWN;
      endcase
      if (asleep) state <= POWER_DOWN;
    end
  end

  assign trk  = (state == WAKE) || (state == CALIBRATE) || (state == CONVERT && count == 4'd0);
  assign conv = (state == CONVERT) && (count != 4'd0);
  assign cal  = (state == CALIBRATE);
  assign smp  = (state == CONVERT) && (count == 4'd0);

endmodule
