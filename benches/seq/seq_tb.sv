// Sequencer testbench

`timescale 1ns/1ps

module seq_tb;

  localparam int EDGES = 4096;

  // tester pins
  logic TCK = 1'b0;
  logic TE;
  logic TDI;
  logic CMP_OUT;
  wire  TDO, S1, S2, S3, DIV_RST, CMP_CLK, CMP_EN, CMP_AZ;

  seq dut (.TCK, .TE, .TDI, .TDO, .S1, .S2, .S3, .DIV_RST, .CMP_CLK, .CMP_EN, .CMP_AZ, .CMP_OUT);
  seq_model model ();

  wire [6:0] pins = {S1, S2, S3, DIV_RST, CMP_CLK, CMP_EN, CMP_AZ};

  int failures = 0;
  int checks = 0;
  int case_failures;
  int case_checks;

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (failures <= 40) $display("  FAIL %0t ps: %s", $time, what);
  endtask

  task automatic check(input logic good, input string what);
    checks++;
    case_checks++;
    if (good !== 1'b1) fail(what);
  endtask

  // 100 MHz TCK, rising edges on multiples of 10 ns
  initial begin
    #10;
    forever begin
      TCK = 1'b1;
      #5 TCK = 1'b0;
      #5;
    end
  end

  // comparator stand-in
  // It holds each decision only from 2 ns after CMP_CLK rises to 2 ns after
  // it falls and shows the opposite level outside, so a read on any edge but
  // the one where CMP_CLK falls gives the wrong flag.
  logic decision [0:2];
  int   strobe_count;

  logic level;

  always @(posedge CMP_CLK) begin
    level = strobe_count < 3 ? decision[strobe_count] : 1'b0;
    strobe_count++;
    #2 CMP_OUT = level;
    @(negedge CMP_CLK);
    #2 CMP_OUT = !level;
  end

  // check the rules on the pins alone
  int   rule_failures = 0;
  int   rising_edges;
  int   first_s3, s3_rise, s3_fall, rst_rise, rst_fall, az_rise, az_fall;
  int   s1_rise, s1_fall, s2_rise, s2_fall, clk_rise, pace, sample_edge;
  int   pulses, strobes, start_edge, frame_bits, tdo_slot, sample_done;
  int   s1_rises_checked, strobes_checked, early_paces;
  logic [15:0] frame;
  logic [2:0]  sampled;
  logic [6:0]  previous;
  logic        tdi_before;
  realtime     last_rise, last_fall;

  task automatic rule(input logic good, input string what);
    if (good !== 1'b1) begin
      rule_failures++;
      fail({"rule: ", what});
    end
  endtask

  function automatic int periods(input int count);
    return count == 0 ? 1 : count;
  endfunction

  always @(posedge TE) begin
    rising_edges = 0;
    first_s3 = -1; s3_rise = -1; s3_fall = -1; rst_rise = -1; rst_fall = -1; az_rise = -1; az_fall = -1;
    s1_rise = -1; s1_fall = -1; s2_rise = -1; s2_fall = -1; clk_rise = -1; pace = -1; sample_edge = -1;
    pulses = 0; strobes = 0; start_edge = -1; frame_bits = 0; tdo_slot = 0; sample_done = 0;
    frame = 16'd0; sampled = 3'b000; previous = 7'b0; tdi_before = 1'b0;
  end

  // outputs move only on their own clock edge, or with TE low
  always @(posedge TCK) last_rise = $realtime;
  always @(negedge TCK) last_fall = $realtime;

  always @(pins) begin
    if (TE) rule($realtime == last_rise, "S1..S3, DIV_RST, CMP_CLK, CMP_EN or CMP_AZ moved off a rising edge");
    else rule(pins == 7'b0, "an output rose while TE was low");
  end

  always @(TDO) begin
    if (TE) rule($realtime == last_fall, "TDO moved off a falling edge");
    else rule(TDO == 1'b0, "TDO rose while TE was low");
  end

  logic       tdi_now, cmp_now;
  logic [6:0] now;

  always @(posedge TCK) if (TE) begin
    tdi_now = TDI;
    cmp_now = CMP_OUT;
    rising_edges++;
    #1;
    if (TE) begin
      now = pins;

      // frame: TDI read from the third rising edge after TE
      if (start_edge < 0 && rising_edges >= 3 && tdi_now) start_edge = rising_edges;
      else if (start_edge >= 0 && frame_bits < 16) begin
        frame = {frame[14:0], tdi_now};
        frame_bits++;
      end

      // first pacing edge after S3 rose
      if (pace < 0 && s3_rise >= 0 && rising_edges > s3_rise && tdi_now && !tdi_before) pace = rising_edges;

      // CMP_OUT read on the edge after a strobe
      if (rising_edges == sample_edge) begin
        sampled[3 - strobes] = cmp_now;
        sample_done = strobes;
      end

      // levels
      rule(now[6] + now[5] + now[4] <= 1, "more than one of S1, S2, S3 high");
      rule(!now[3] || (now[4] && !now[6] && !now[5]), "DIV_RST high outside a ground phase");
      rule(!now[0] || now[3], "CMP_AZ high outside DIV_RST");
      rule(!(now[3] || now[2] || now[0]) || now[1], "DIV_RST, CMP_CLK or CMP_AZ high with CMP_EN low");

      // S3
      if (now[4] && !previous[4]) begin
        s3_rise = rising_edges;
        pace = -1;
        if (first_s3 < 0) begin
          first_s3 = rising_edges;
          rule(start_edge >= 0 && rising_edges == start_edge + 16, "S3 did not rise 16 edges after the start bit");
          rule(now[1] && !previous[1], "CMP_EN did not rise with the first S3");
        end
      end
      if (!now[4] && previous[4]) begin
        s3_fall = rising_edges;
        rule(pulses < 3, "S3 fell after the last pulse with TE still high");
      end

      // DIV_RST and CMP_AZ
      if (now[3] && !previous[3]) begin
        rst_rise = rising_edges;
        rule(s3_rise >= 0 && s3_rise > s3_fall && rising_edges - s3_rise >= 4, "DIV_RST rose before S3 had been high four periods");
        rule(strobes == 0 || rising_edges > clk_rise + 1, "DIV_RST rose before the last CMP_OUT read");
      end
      // CMP_AZ: after the pacing edge, even one read before DIV_RST rose
      if (now[4] && rst_rise > s3_rise && pace >= 0 && az_rise < s3_rise &&
          rising_edges == (pace > rst_rise ? pace : rst_rise) + 1) begin
        if (pace < rst_rise) early_paces++;
        rule(now[0] && !previous[0], "CMP_AZ did not rise on the edge after both the pacing edge and DIV_RST");
      end
      if (now[0] && !previous[0]) begin
        az_rise = rising_edges;
        rule(previous[3] === 1'b1, "CMP_AZ rose with or before DIV_RST");
        rule(pace >= 0 && pace < rising_edges, "CMP_AZ rose before the pacing edge");
      end
      if (!now[0] && previous[0]) begin
        az_fall = rising_edges;
        rule(rising_edges - az_rise >= 4, "CMP_AZ high under four periods");
      end
      if (!now[3] && previous[3]) begin
        rst_fall = rising_edges;
        rule(az_rise > rst_rise && !previous[0], "DIV_RST fell within a period of CMP_AZ, or with no CMP_AZ");
        rule(now[4] === 1'b1, "DIV_RST fell without S3 high");
      end

      // S1: reset opened one period previous, with S3 high, after a pacing edge
      if (now[6] && !previous[6]) begin
        s1_rises_checked++;
        rule(rst_fall == rising_edges - 1, "DIV_RST did not fall one period before S1");
        rule(previous[4] === 1'b1, "S3 was not high in the period before S1");
        rule(rst_fall > s1_rise, "S1 rose with no divider reset since the last pulse");
        rule(pace >= 0 && pace <= rising_edges - 2, "S1 rose with no TDI edge after S3 rose");
        s1_rise = rising_edges;
        pulses++;
      end
      if (!now[6] && previous[6]) begin
        s1_fall = rising_edges;
        rule(frame_bits == 16 && rising_edges - s1_rise == periods(frame[15:8]), "S1 not high for T1");
        rule(now[5] === 1'b1, "S2 did not follow S1");
      end
      if (now[5] && !previous[5]) s2_rise = rising_edges;
      if (!now[5] && previous[5]) begin
        s2_fall = rising_edges;
        rule(frame_bits == 16 && rising_edges - s2_rise == periods(frame[7:0]), "S2 not high for T2");
        rule(now[4] === 1'b1, "S3 did not follow S2");
      end

      // strobes: S1 falling, S2 falling, four periods into the last ground
      if (now[2] && !previous[2]) begin
        strobes_checked++;
        strobes++;
        clk_rise = rising_edges;
        sample_edge = rising_edges + 1;
        case (strobes)
          1: rule(pulses == 1 && s1_fall == rising_edges, "first strobe not where S1 falls");
          2: rule(pulses == 2 && s2_fall == rising_edges, "second strobe not where S2 falls");
          3: rule(pulses == 3 && s2_fall == rising_edges - 4 && s3_rise == rising_edges - 4, "third strobe not four periods into ground");
          default: rule(1'b0, "more than three strobes");
        endcase
      end
      if (!now[2] && previous[2]) rule(rising_edges - clk_rise == 1, "CMP_CLK not high one period");

      // CMP_EN stays up to the end of the flags
      if (!now[1] && previous[1]) rule(tdo_slot == 4, "CMP_EN fell before the flags were out");

      previous = now;
      tdi_before = tdi_now;
    end
  end

  // check TDO, low but for the start bit and the three pass flags
  always @(negedge TCK) if (TE) begin
    #1;
    if (TE) begin
      if (sample_done < 3 || tdo_slot >= 4) rule(TDO === 1'b0, "TDO high outside the flags");
      else begin
        case (tdo_slot)
          0: rule(TDO === 1'b1, "TDO start bit missing");
          1: rule(TDO === sampled[2], "supply flag is not CMP_OUT");
          2: rule(TDO === sampled[1], "doubled flag is not CMP_OUT");
          3: rule(TDO === !sampled[0], "ground flag is not the inverse of CMP_OUT");
        endcase
        tdo_slot++;
      end
    end
  end

  // cases
  // Each case starts on a rising edge with TE low. TE rises 2 edges later
  // plus te_offset; TDI changes on falling edges.
  string c_name;
  int    c_t1, c_t2, c_start;
  real   c_te_offset;
  logic  c_no_start, c_stuck, c_toggle, c_fires;
  int    c_pace [0:2];
  int    c_high [0:2];
  logic  c_decision [0:2];
  string c_abort;

  task automatic defaults(input string name, input int t1, input int t2, input real te_offset);
    c_name = name;
    c_t1 = t1;
    c_t2 = t2;
    c_te_offset = te_offset;
    c_start = 8;
    c_no_start = 1'b0;
    c_stuck = 1'b0;
    c_toggle = 1'b0;
    c_fires = 1'b1;
    c_abort = "";
    for (int p = 0; p < 3; p++) begin
      c_pace[p] = 20;
      c_high[p] = 3;
      c_decision[p] = 1'b1;
    end
  endtask

  // Raise TDI for `high` edges from `edge_one`, after a low read.
  task automatic pace_at(input int edge_one, input int high);
    if (edge_one - 1 > c_start + 16) model.tdi[edge_one - 1] = 1'b0;
    for (int j = edge_one; j < edge_one + high && j < EDGES; j++) model.tdi[j] = 1'b1;
  endtask

  task automatic run_case;
    int   length, frame_at, next_ground, abort_edge;
    real  t0, abort_ns;
    logic aborted;
    int   tester_start;
    logic [2:0] tester_flags;
    int   s1_seen;

    // frame
    for (int j = 0; j < EDGES; j++) model.tdi[j] = c_stuck;
    frame_at = c_no_start ? c_start : c_start + 1;
    if (!c_no_start) model.tdi[c_start] = 1'b1;
    if (!c_stuck)
      for (int i = 0; i < 8; i++) begin
        model.tdi[frame_at + i]     = c_t1[7 - i];
        model.tdi[frame_at + 8 + i] = c_t2[7 - i];
      end
    model.te_rise_ns = 20.0 + c_te_offset;
    for (int p = 0; p < 3; p++) model.decision[p] = c_decision[p];
    model.edges = EDGES;

    // tester pacing, placed on the timeline pulse by pulse
    for (int p = 0; p < 3; p++) begin
      model.predict();
      if (model.ground_start[p] < 0 || c_pace[p] < 0) break;
      pace_at(model.ground_start[p] + c_pace[p], c_high[p]);
      if (c_toggle) begin
        model.predict();
        next_ground = model.ground_start[p + 1];
        if (model.supply_start[p] >= 0 && next_ground >= 0) begin
          for (int j = model.supply_start[p] - 1; j < next_ground - 1; j++) model.tdi[j] = j % 2;
          model.tdi[next_ground - 1] = 1'b0;
          for (int j = next_ground; j < next_ground + 3; j++) model.tdi[j] = 1'b1;
        end
      end
    end
    model.predict();
    length = model.frame_out >= 0 ? model.frame_out + 12 : model.first_read + 160;

    // asynchronous drop of TE, 3.3 ns after an edge
    abort_edge = -1;
    if (c_abort == "frame") abort_edge = model.start_bit + 8;
    if (c_abort == "reset") abort_edge = model.ground_start[0] + 8;
    if (c_abort == "doubled") abort_edge = model.supply_start[1] + periods(model.t1) + 1;
    if (c_abort == "send") abort_edge = model.frame_out;
    if (abort_edge >= 0) length = abort_edge + 20;
    abort_ns = abort_edge >= 0 ? 10.0 * abort_edge + (c_abort == "send" ? 8.3 : 3.3) : 1.0e9;

    $display("case %s: T1 %0d, T2 %0d, TE %.1f ns after an edge, start bit read on edge %0d, %0d edges",
             c_name, model.t1, model.t2, c_te_offset, model.start_bit, length);

    case_failures = 0;
    case_checks = 0;
    strobe_count = 0;
    for (int p = 0; p < 3; p++) decision[p] = c_decision[p];
    tester_start = -1;
    tester_flags = 3'b000;
    s1_seen = 0;

    @(posedge TCK);
    t0 = $realtime;
    fork
      // TE
      begin
        #(20.0 + c_te_offset) TE = 1'b1;
        if (abort_edge >= 0) begin
          #(t0 + abort_ns - $realtime) TE = 1'b0;
          #0.001 check(pins == 7'b0 && TDO == 1'b0, "outputs not low at once when TE fell");
        end
      end

      // TDI, changed on falling edges
      for (int j = 1; j < length; j++) begin
        #(t0 + 10.0 * j - 5.0 - $realtime) TDI = model.tdi[j];
      end

      // pins against the timeline, a quarter period after each edge
      for (int j = 0; j < length; j++) begin
        aborted = 1'b0;
        #(t0 + 10.0 * j + 2.5 - $realtime);
        aborted = $realtime > t0 + abort_ns;
        check(pins === (aborted ? 7'b0 : model.pins[j]),
              $sformatf("%s edge %0d: pins %b, model %b", c_name, j, pins, aborted ? 7'b0 : model.pins[j]));
        check(TDO === (aborted || j == 0 ? 1'b0 : model.tdo[j - 1]),
              $sformatf("%s edge %0d: TDO %b", c_name, j, TDO));
        if (S1) s1_seen++;
        #5;
        aborted = $realtime > t0 + abort_ns;
        check(pins === (aborted ? 7'b0 : model.pins[j]),
              $sformatf("%s edge %0d+: pins %b, model %b", c_name, j, pins, aborted ? 7'b0 : model.pins[j]));
        check(TDO === (aborted ? 1'b0 : model.tdo[j]),
              $sformatf("%s edge %0d+: TDO %b, model %b", c_name, j, TDO, model.tdo[j]));
      end

      // tester reads the start bit and flags on rising edges
      for (int j = 1; j < length; j++) begin
        #(t0 + 10.0 * j + 0.5 - $realtime);
        if (tester_start < 0 && TDO) tester_start = j;
        else if (tester_start >= 0 && j <= tester_start + 3) tester_flags[tester_start + 3 - j] = TDO;
      end
    join

    // pass flags as the tester reads them
    if (c_fires && abort_edge < 0) begin
      check(tester_start >= 0, {c_name, ": no start bit on TDO"});
      check(tester_flags === {c_decision[0], c_decision[1], !c_decision[2]},
            $sformatf("%s: flags %b for CMP_OUT %b%b%b", c_name, tester_flags, c_decision[0], c_decision[1], c_decision[2]));
    end
    if (!c_fires) check(s1_seen == 0 && tester_start < 0, {c_name, ": a pulse fired"});

    // TE low between cases
    #2.5 TE = 1'b0;
    TDI = 1'b0;
    $display("  %0d checks, %0d failed", case_checks, case_failures);
  endtask

  initial begin
    TE = 1'b0;
    TDI = 1'b0;
    CMP_OUT = 1'b0;
    #33;

    // shortest and longest phases
    defaults("t1_1_t2_1", 1, 1, 0.3);
    c_pace = '{2, 2, 2};
    run_case();
    defaults("t1_255_t2_255", 255, 255, 9.7);
    c_decision = '{1'b1, 1'b0, 1'b1};
    run_case();
    defaults("t1_0_t2_0", 0, 0, 5.0);
    run_case();
    defaults("t1_0_t2_255", 0, 255, 2.5);
    c_decision = '{1'b0, 1'b1, 1'b0};
    run_case();
    defaults("t1_255_t2_1", 255, 1, 7.5);
    run_case();

    // every CMP_OUT pattern, TE at several points of the period
    for (int pattern = 0; pattern < 8; pattern++) begin
      defaults($sformatf("cmp_out_%0d%0d%0d", pattern[2], pattern[1], pattern[0]), 3, 3, 1.1 * pattern + 0.4);
      c_decision = '{pattern[2], pattern[1], pattern[0]};
      c_pace = '{2 + pattern, 17 - pattern, 6 + 3 * pattern};
      run_case();
    end

    // pacing: before DIV_RST, during the reset, late, TDI left high, TDI busy in the pulse
    defaults("pace_first_edge", 3, 4, 4.0);
    c_pace = '{1, 2, 3};
    run_case();
    defaults("pace_in_reset", 3, 3, 6.0);
    c_pace = '{9, 6, 12};
    run_case();
    defaults("pace_late", 6, 5, 8.0);
    c_pace = '{140, 95, 60};
    run_case();
    defaults("tdi_left_high", 4, 4, 3.0);
    c_high = '{400, 400, 400};
    c_pace = '{30, 50, 70};
    run_case();
    defaults("tdi_busy_in_pulse", 20, 20, 1.5);
    c_toggle = 1'b1;
    c_pace = '{5, 24, 31};
    run_case();

    // frame edges: earliest start bit, no start bit, start bit lost, TDI stuck high
    defaults("start_on_third_edge", 2, 7, 0.6);
    c_start = 5;
    run_case();
    defaults("no_start_bit", 3, 3, 2.0);
    c_no_start = 1'b1;
    c_pace = '{-1, -1, -1};
    c_fires = 1'b0;
    run_case();
    defaults("start_bit_lost", 5, 6, 3.5);
    c_start = 3;
    c_pace = '{-1, -1, -1};
    c_fires = 1'b0;
    run_case();
    defaults("tdi_stuck_high", 3, 3, 4.5);
    c_stuck = 1'b1;
    c_pace = '{-1, -1, -1};
    c_fires = 1'b0;
    run_case();

    // TE dropped mid-sequence, then a full sequence
    defaults("te_low_in_frame", 3, 3, 5.5);
    c_abort = "frame";
    run_case();
    defaults("te_low_in_reset", 3, 3, 6.5);
    c_abort = "reset";
    run_case();
    defaults("te_low_in_doubled", 3, 3, 7.0);
    c_abort = "doubled";
    run_case();
    defaults("te_low_in_flags", 3, 3, 8.5);
    c_abort = "send";
    run_case();
    defaults("after_te_low", 3, 3, 9.0);
    c_decision = '{1'b0, 1'b0, 1'b1};
    run_case();

    // The early pacing rule must have been exercised.
    check(early_paces > 0, "no pulse was paced before DIV_RST rose");
    $display("rules: %0d pulses and %0d strobes checked, %0d pulses paced before DIV_RST, %0d rule failures",
             s1_rises_checked, strobes_checked, early_paces, rule_failures);
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
