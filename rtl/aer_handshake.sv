// Address-event handshake controller

module aer_handshake (
  input  logic clk,
  input  logic rst_n,
  input  logic spike,
  input  logic ack,
  output logic req,
  output logic reset
);

  typedef enum logic [1:0] {
    IDLE       = 2'd0,
    REQUEST    = 2'd1,
    RELEASE    = 2'd2,
    REFRACTORY = 2'd3
  } state_t;

  localparam int REFRACTORY_CLOCKS = 16;

  logic       gated_clk;
  logic       clock_enable;
  logic [1:0] reset_sync;
  logic       run_n;
  logic [1:0] spike_sync;
  logic [1:0] ack_sync;
  logic       spike_seen;
  logic       ack_seen;
  state_t     state;
  logic [$clog2(REFRACTORY_CLOCKS)-1:0] count;

  // Gate the clock while idle
  // The clock runs while the spike is high or still in its synchroniser,
  // outside idle, and until the reset synchroniser has released. The last
  // term lets a two-state simulator, whose flops start at zero and so in
  // idle, clock in the reset values while rst_n is held low.
  assign clock_enable = spike || spike_sync != 2'b00 || state != IDLE || !run_n;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (gated_clk),
    .GATE (clock_enable),
    .CLK  (clk)
  );

  // Release reset on a clock edge
  // rst_n asserts at once and is released two clocks later, so that no
  // flop sees its reset removed close to a clock edge.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Synchronise the asynchronous inputs
  always_ff @(posedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      spike_sync <= 2'b00;
      ack_sync   <= 2'b00;
    end else begin
      spike_sync <= {spike_sync[0], spike};
      ack_sync   <= {ack_sync[0], ack};
    end
  end

  assign spike_seen = spike_sync[1];
  assign ack_seen   = ack_sync[1];

  // Run the four-phase handshake
  // Under reset the controller sits at the start of the refractory count
  // with reset high, so the neuron stays empty until 16 clocks after the
  // release and until its spike output is low.
  always_ff @(posedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      state <= REFRACTORY;
      count <= '0;
      req   <= 1'b0;
      reset <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (spike_seen) begin
            state <= REQUEST;
            req   <= 1'b1;
            reset <= 1'b1;
          end

        REQUEST:
          if (ack_seen) begin
            state <= RELEASE;
            req   <= 1'b0;
          end

        RELEASE:
          if (!ack_seen) begin
            state <= REFRACTORY;
            count <= '0;
          end

        REFRACTORY:
          // Leave only once the spike has fallen, because the starved
          // comparator can hold spike high for microseconds after reset
          // rises and would otherwise be reported twice.
          if (count != $bits(count)'(REFRACTORY_CLOCKS - 1))
            count <= count + 1'b1;
          else if (!spike_seen) begin
            state <= IDLE;
            reset <= 1'b0;
          end
      endcase
    end
  end

endmodule
