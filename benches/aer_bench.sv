// Handshake controller bench

`timescale 1ns / 1ps

module aer_bench;

  localparam real NS = 1e-9;
  localparam real STEP = 1e-6;
  localparam real RUN = 400e-3;
  localparam real SLOW_FROM = 150e-3;
  localparam real SLOW_TO = 230e-3;
  localparam real MIDDLE_RESET = 280e-3;
  localparam real RESET_HOLD = 20e-6;
  localparam real REPORT_EVERY = 50e-3;
  localparam real FAST_PERIOD = 100.0;
  localparam real SLOW_PERIOD = 10000.0;

  // Protocol limits in clocks
  // A synchronised input acts on the third clock edge after it changes (two
  // flops, then the state), so waits on spike and ack are bounded by three
  // clocks and the refractory time may end up to four clocks late.
  localparam int REFRACTORY_CLOCKS = 16;
  localparam int SYNC_CLOCKS = 3;
  localparam int REFRACTORY_LATEST = REFRACTORY_CLOCKS + 4;

  // Reference phases
  localparam int RESET = 0;
  localparam int WAKE = 1;
  localparam int IDLE = 2;
  localparam int PENDING = 3;
  localparam int REQUEST = 4;
  localparam int ACKED = 5;
  localparam int RELEASED = 6;
  localparam int REFRACTORY = 7;
  localparam int LOST = 8;

  localparam int PRINTED = 20;

  // Spikes forced into the cycle in which the clock gate closes
  // One in every CLOSING_EVERY returns to idle gets one, at the next offset
  // into that cycle, in fractions of the clock period.
  localparam int CLOSING_EVERY = 8;
  localparam int CLOSING_OFFSETS = 5;

  logic clk = 1'b0;
  logic rst_n;
  logic ack = 1'b0;
  real  iph;
  logic req;
  logic spike;
  logic reset;
  real  irect;
  real  membrane;

  integer stimulus_seed = 20261221;
  integer arbiter_seed = 4417;

  int   phase = RESET;
  int   clocks = 0;
  int   spike_clock;
  int   ack_clock;
  int   ack_fall_clock;
  int   spike_fall_clock;
  int   wake_clock;
  int   idle_clock = -1;
  logic last_rst_n;
  logic last_spike;
  logic last_req;
  logic last_ack;
  logic last_reset;

  int   failures = 0;
  int   handshakes = 0;
  int   spikes = 0;
  int   requests = 0;
  int   cancelled = 0;
  int   aborted = 0;
  int   light_steps = 0;
  int   answers_within = 0;
  int   answers_later = 0;
  int   releases_within = 0;
  int   releases_later = 0;
  int   edges_passed = 0;
  int   edges_gated = 0;
  int   spikes_gated = 0;
  int   spikes_closing = 0;
  bit   gate_open = 1'b1;
  bit   finished = 0;

  ovaret_channel #(.STEP(STEP)) channel (
    .clk      (clk),
    .rst_n    (rst_n),
    .ack      (ack),
    .iph      (iph),
    .req      (req),
    .spike    (spike),
    .reset    (reset),
    .irect    (irect),
    .membrane (membrane)
  );

  function automatic real now_ms();
    return $realtime * NS * 1e3;
  endfunction

  function automatic real period();
    real now;
    now = $realtime * NS;
    return (now >= SLOW_FROM && now < SLOW_TO) ? SLOW_PERIOD : FAST_PERIOD;
  endfunction

  function automatic real stimulus_uniform(input real low, input real high);
    return low + (high - low) * (($random(stimulus_seed) & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic real arbiter_uniform(input real low, input real high);
    return low + (high - low) * (($random(arbiter_seed) & 32'h7fffffff) / 2147483648.0);
  endfunction

  // Draw an arbiter delay in ns
  // A third of the delays fall inside one clock period, the rest span up to
  // 30 periods. Each ends half a nanosecond off the integer grid on which the
  // clock edges lie, so that ack never changes on a clock edge.
  function automatic real arbiter_delay();
    real pick;
    real periods;
    pick = arbiter_uniform(0.0, 1.0);
    if (pick < 0.35)
      periods = arbiter_uniform(0.05, 0.9);
    else if (pick < 0.7)
      periods = arbiter_uniform(1.0, 4.0);
    else
      periods = arbiter_uniform(4.0, 30.0);
    return $floor(periods * period()) + 0.5;
  endfunction

  function automatic real closing_fraction(input int index);
    case (index % CLOSING_OFFSETS)
      0:       return 0.1;
      1:       return 0.3;
      2:       return 0.7;
      3:       return 0.9;
      default: return 0.97;
    endcase
  endfunction

  function automatic string phase_name(input int value);
    case (value)
      RESET:      return "reset";
      WAKE:       return "wake";
      IDLE:       return "idle";
      PENDING:    return "pending";
      REQUEST:    return "request";
      ACKED:      return "acked";
      RELEASED:   return "released";
      REFRACTORY: return "refractory";
      default:    return "lost";
    endcase
  endfunction

  task automatic mismatch(input string text);
    failures++;
    if (failures <= PRINTED)
      $display("mismatch at %.6f ms: %s", now_ms(), text);
    if (failures == PRINTED)
      $display("further mismatches are counted but not printed");
  endtask

  // Run the clock
  // The clock starts 123 ns late and both half periods are whole multiples
  // of 50 ns, so every edge lies 23 ns past a multiple of 50 ns and never
  // meets a model step (whole microseconds), a light step (half
  // microseconds) or an rst_n edge (a quarter nanosecond off).
  initial begin
    #123;
    forever begin
      #(period() / 2.0) clk = 1'b1;
      #(period() / 2.0) clk = 1'b0;
    end
  end

  always @(posedge clk)
    clocks++;

  // Drive rst_n
  initial begin
    #1 rst_n = 1'b0;
    #(50e-6 / NS - 1.0 + 0.25) rst_n = 1'b1;

    // Assert it again during a handshake
    #(MIDDLE_RESET / NS - $realtime);
    @(posedge req);
    #700.25 rst_n = 1'b0;
    $display("at %.3f ms: rst_n asserted during a handshake", now_ms());
    #(RESET_HOLD / NS) rst_n = 1'b1;
  end

  // Step the light
  // Steps of 20 to 40% contrast, ON or OFF, every 2 to 5 ms. The light is
  // pushed back towards 1 nA once it leaves 0.5 to 2 nA.
  initial begin : light
    real contrast;
    real wait_ns;
    bit  on;
    iph = 1e-9;
    wait_ns = 3e6 + 500.0;
    while ($realtime + wait_ns < (RUN - 5e-3) / NS) begin
      #(wait_ns);
      contrast = stimulus_uniform(0.2, 0.4);
      if (iph > 2e-9)
        on = 0;
      else if (iph < 0.5e-9)
        on = 1;
      else
        on = stimulus_uniform(0.0, 1.0) < 0.5;
      iph = on ? iph * (1.0 + contrast) : iph * (1.0 - contrast);
      light_steps++;
      wait_ns = $floor(stimulus_uniform(2e6, 5e6) / 1000.0) * 1000.0;
    end
  end

  // Answer each request
  // The arbiter shares rst_n, so a reset drops ack and forgets a pending
  // answer.
  always begin : arbiter
    real delay;
    @(posedge req);
    delay = arbiter_delay();
    if (delay < period())
      answers_within++;
    else
      answers_later++;
    #(delay) ack = 1'b1;
    wait (req == 1'b0);
    delay = arbiter_delay();
    if (delay < period())
      releases_within++;
    else
      releases_later++;
    #(delay) ack = 1'b0;
  end

  always @(negedge rst_n) begin
    disable arbiter;
    ack = 1'b0;
  end

  // Follow the four-phase protocol on every edge
  task automatic evaluate();
    bit rst_n_fell;
    bit rst_n_rose;
    bit spike_rose;
    bit spike_fell;
    bit req_rose;
    bit req_fell;
    bit ack_rose;
    bit ack_fell;
    bit reset_rose;
    bit reset_fell;
    int count;

    rst_n_fell = last_rst_n !== 1'b0 && rst_n === 1'b0;
    rst_n_rose = last_rst_n === 1'b0 && rst_n === 1'b1;
    spike_rose = last_spike !== 1'b1 && spike === 1'b1;
    spike_fell = last_spike === 1'b1 && spike !== 1'b1;
    req_rose   = last_req !== 1'b1 && req === 1'b1;
    req_fell   = last_req === 1'b1 && req !== 1'b1;
    ack_rose   = last_ack !== 1'b1 && ack === 1'b1;
    ack_fell   = last_ack === 1'b1 && ack !== 1'b1;
    reset_rose = last_reset !== 1'b1 && reset === 1'b1;
    reset_fell = last_reset === 1'b1 && reset !== 1'b1;
    last_rst_n = rst_n;
    last_spike = spike;
    last_req   = req;
    last_ack   = ack;
    last_reset = reset;
    if (spike_fell)
      spike_fall_clock = clocks;

    // Follow rst_n
    if (rst_n_fell) begin
      if (phase == PENDING)
        cancelled++;
      if (phase >= REQUEST && phase <= REFRACTORY)
        aborted++;
      phase = RESET;
    end
    if (rst_n_rose) begin
      phase = WAKE;
      wake_clock = clocks;
    end
    // rst_n is unknown only for the first nanosecond, before the bench drives it.
    if (rst_n !== 1'b1) begin
      if (rst_n !== 1'b0)
        return;
      if (req !== 1'b0)
        mismatch("req is not low while rst_n is low");
      if (reset !== 1'b1)
        mismatch("reset is not high while rst_n is low");
      return;
    end

    if (req !== 1'b0 && req !== 1'b1)
      mismatch("req is unknown");
    if (reset !== 1'b0 && reset !== 1'b1)
      mismatch("reset is unknown");

    // Take a spike from the neuron
    if (spike_rose) begin
      if (phase == IDLE) begin
        phase = PENDING;
        spike_clock = clocks;
        spikes++;
        if (!gate_open)
          spikes_gated++;
      end else if (phase != LOST) begin
        mismatch($sformatf("spike rose in the %s phase, not idle", phase_name(phase)));
      end
    end

    // Check the request, which raises reset with it
    if (req_rose) begin
      requests++;
      if (phase != PENDING) begin
        if (phase != LOST)
          mismatch($sformatf("request without a new spike, in the %s phase", phase_name(phase)));
        phase = LOST;
      end else begin
        count = clocks - spike_clock;
        if (count > SYNC_CLOCKS)
          mismatch($sformatf("request %0d clocks after the spike", count));
        if (reset !== 1'b1)
          mismatch("reset is not high with the request");
        if (ack !== 1'b0)
          mismatch("req rose while ack was high");
        phase = REQUEST;
      end
    end
    if (reset_rose && !req_rose && phase != LOST)
      mismatch("reset rose without a request");

    // Take ack from the arbiter
    if (ack_rose) begin
      if (phase == REQUEST) begin
        phase = ACKED;
        ack_clock = clocks;
      end else if (phase != LOST) begin
        mismatch($sformatf("ack rose in the %s phase", phase_name(phase)));
        phase = LOST;
      end
    end

    // Check the release of req
    if (req_fell) begin
      if (phase == ACKED) begin
        count = clocks - ack_clock;
        if (count > SYNC_CLOCKS)
          mismatch($sformatf("req fell %0d clocks after ack rose", count));
        phase = RELEASED;
      end else if (phase != LOST) begin
        mismatch("req fell before ack rose");
        phase = LOST;
      end
    end

    // Start the refractory time when ack falls
    if (ack_fell) begin
      if (phase == RELEASED) begin
        phase = REFRACTORY;
        ack_fall_clock = clocks;
      end else if (phase != LOST) begin
        mismatch($sformatf("ack fell in the %s phase", phase_name(phase)));
        phase = LOST;
      end
    end

    // Check the end of the refractory time
    if (reset_fell) begin
      if (spike !== 1'b0)
        mismatch("reset fell while the spike was high");
      if (req !== 1'b0 || ack !== 1'b0)
        mismatch("reset fell while req or ack was high");
      case (phase)
        REFRACTORY: begin
          count = clocks - ack_fall_clock;
          if (count < REFRACTORY_CLOCKS)
            mismatch($sformatf("reset fell %0d clocks after ack fell", count));
          handshakes++;
          phase = IDLE;
          idle_clock = clocks;
        end
        WAKE: begin
          count = clocks - wake_clock;
          if (count < REFRACTORY_CLOCKS)
            mismatch($sformatf("reset fell %0d clocks after rst_n rose", count));
          phase = IDLE;
          idle_clock = clocks;
        end
        LOST:
          phase = IDLE;
        default: begin
          mismatch($sformatf("reset fell in the %s phase", phase_name(phase)));
          phase = LOST;
        end
      endcase
    end

    // Return to idle after a mismatch
    if (phase == LOST && req === 1'b0 && ack === 1'b0 && reset === 1'b0 && spike === 1'b0)
      phase = IDLE;
  endtask

  // Evaluate each change once the simultaneous edges have settled
  always @(spike or req or ack or reset or rst_n) begin
    #0.01;
    evaluate();
  end

  // Bound each wait in clocks
  always @(posedge clk) begin
    #0.02;
    if (!finished) begin
      if (rst_n === 1'b0) begin
        if (req !== 1'b0 || reset !== 1'b1)
          mismatch("req or reset wrong on a clock edge while rst_n is low");
      end else begin
        if (phase == PENDING && clocks - spike_clock > SYNC_CLOCKS) begin
          mismatch($sformatf("no request %0d clocks after the spike", SYNC_CLOCKS));
          phase = LOST;
        end
        if (phase == ACKED && clocks - ack_clock > SYNC_CLOCKS) begin
          mismatch($sformatf("req still high %0d clocks after ack rose", SYNC_CLOCKS));
          phase = LOST;
        end
        if (phase == REFRACTORY && spike === 1'b0
            && clocks - (ack_fall_clock > spike_fall_clock ? ack_fall_clock : spike_fall_clock) > REFRACTORY_LATEST) begin
          mismatch($sformatf("reset still high %0d clocks after ack fell", REFRACTORY_LATEST));
          phase = LOST;
        end
        // The release of rst_n passes two more flops of its own.
        if (phase == WAKE && spike === 1'b0 && clocks - wake_clock > REFRACTORY_LATEST + 2) begin
          mismatch($sformatf("reset still high %0d clocks after rst_n rose", REFRACTORY_LATEST + 2));
          phase = LOST;
        end
      end
    end
  end

  // Watch the clock gate
  // The gate's output follows clk without delay, so shortly after each
  // rising edge of clk it shows whether the gate passed that edge.
  always @(posedge clk) begin
    #0.02;
    gate_open = channel.controller.gated_clk === 1'b1;
    if (rst_n === 1'b1 && !finished) begin
      if (gate_open)
        edges_passed++;
      else
        edges_gated++;
    end
  end

  // Spike in the cycle in which the gate closes
  // The model's neuron is held for its refractory time after each reset, so
  // it never fires within a clock period of the return to idle. The spike is
  // forced onto the controller's input instead, while the gate has passed
  // the last edge and its enable is already low, and is released once reset
  // rises, as the neuron's comparator would be. Every offset lies off the
  // clock, model and light grids.
  initial begin : closing
    int  returns;
    int  forced;
    real offset;
    returns = 0;
    forced = 0;
    forever begin
      @(negedge reset);
      if (rst_n !== 1'b1)
        continue;
      returns++;
      if (returns % CLOSING_EVERY != 0 || $realtime > (RUN - 10e-3) / NS)
        continue;
      offset = closing_fraction(forced) * period();
      forced++;
      #(offset);
      if (rst_n !== 1'b1 || spike !== 1'b0 || phase != IDLE || clocks != idle_clock)
        continue;
      if (!gate_open || channel.controller.clock_enable !== 1'b0) begin
        mismatch("the clock gate did not start to close on the return to idle");
        continue;
      end
      force channel.spike = 1'b1;
      spikes_closing++;
      wait (reset === 1'b1);
      release channel.spike;
    end
  end

  // Report progress
  initial begin : progress
    string clock;
    forever begin
      #(REPORT_EVERY / NS);
      clock = period() == FAST_PERIOD ? "10 MHz" : "100 kHz";
      $display("at %.0f ms: %0d light steps, %0d spikes, %0d handshakes, %0d failures, clock %s",
               now_ms(), light_steps, spikes, handshakes, failures, clock);
      $fflush();
    end
  end

  // Count what no edge closed and print the figures
  initial begin : close
    int pending;
    #(RUN / NS);
    finished = 1;
    pending = phase == PENDING ? 1 : 0;
    if (spikes - cancelled - pending != requests)
      mismatch($sformatf("%0d spikes that rst_n did not cancel, but %0d requests",
                         spikes - cancelled - pending, requests));
    $display("summary: %0d light steps, %0d spikes, %0d requests, %0d handshakes", light_steps,
             spikes, requests, handshakes);
    $display("summary: %0d spikes cancelled and %0d handshakes cut short by rst_n", cancelled, aborted);
    $display("summary: ack rose within one clock period %0d times and later %0d times", answers_within,
             answers_later);
    $display("summary: ack fell within one clock period %0d times and later %0d times", releases_within,
             releases_later);
    $display("summary: the clock gate passed %0d clock edges and held back %0d", edges_passed, edges_gated);
    $display("summary: %0d spikes arrived while the clock was gated and %0d in the cycle in which the gate closed",
             spikes_gated, spikes_closing);
    if (edges_gated == 0)
      mismatch("the clock gate never held back an edge");
    if (spikes_gated == 0)
      mismatch("no spike arrived while the clock was gated");
    if (spikes_closing == 0)
      mismatch("no spike arrived in the cycle in which the gate closed");
    $display("failures = %0d", failures);
    $display("handshakes = %0d", handshakes);
    $finish(0);
  end

endmodule
