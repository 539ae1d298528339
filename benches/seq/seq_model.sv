// Sequencer reference model

`timescale 1ns/1ps

module seq_model;

  localparam int EDGES = 4096;

  // pin order in a row of the timeline
  localparam int P_S1 = 6, P_S2 = 5, P_S3 = 4, P_DIV_RST = 3, P_CMP_CLK = 2, P_CMP_EN = 1, P_CMP_AZ = 0;

  // stimulus, in edges of TCK counted from the start of a case
  logic tdi [0:EDGES-1];
  real  te_rise_ns;
  logic decision [0:2];
  int   edges;

  // timeline: pins after each rising edge, TDO after the falling edge that follows it
  logic [6:0] pins [0:EDGES-1];
  logic       tdo  [0:EDGES-1];

  // events of the timeline, -1 where they never come
  int first_read;
  int start_bit;
  int t1, t2;
  int ground_start [0:3];
  int supply_start [0:2];
  int strobe [0:2];
  int frame_out;
  logic [2:0] flags;

  function automatic int periods(input int count);
    return count == 0 ? 1 : count;
  endfunction

  function automatic int field(input int from);
    int value = 0;
    for (int i = 0; i < 8; i++) value = 2 * value + tdi[from + i];
    return value;
  endfunction

  // Hold one pin high from the edge `from` up to the edge `to`.
  task automatic hold(input int pin, input int from, input int to);
    for (int j = from; j < to && j < EDGES; j++)
      if (j >= 0) pins[j][pin] = 1'b1;
  endtask

  // Find the first edge at or after `from` that reads TDI high after a low read.
  function automatic int pacing_edge(input int from);
    for (int j = from; j < edges; j++)
      if (tdi[j] && !tdi[j - 1]) return j;
    return -1;
  endfunction

  task automatic clear;
    for (int j = 0; j < EDGES; j++) begin
      pins[j] = 7'b0;
      tdo[j]  = 1'b0;
    end
    start_bit = -1;
    t1 = -1;
    t2 = -1;
    frame_out = -1;
    flags = 3'b000;
    for (int p = 0; p < 4; p++) ground_start[p] = -1;
    for (int p = 0; p < 3; p++) begin
      supply_start[p] = -1;
      strobe[p] = -1;
    end
  endtask

  // Build the timeline of one case from its stimulus.
  task automatic predict;
    int ground, pace, store, release_edge, doubled;
    clear();

    // first read of TDI: the third rising edge after TE rises
    first_read = 0;
    while (10.0 * first_read <= te_rise_ns) first_read++;
    first_read += 2;

    // start bit and the two counts
    for (int j = first_read; j < edges && start_bit < 0; j++)
      if (tdi[j]) start_bit = j;
    if (start_bit < 0 || start_bit + 16 >= edges) return;
    t1 = field(start_bit + 1);
    t2 = field(start_bit + 9);

    // three pulses, each paced by the tester
    ground = start_bit + 16;
    for (int p = 0; p < 3; p++) begin
      ground_start[p] = ground;
      hold(P_DIV_RST, ground + 4, EDGES);
      pace = pacing_edge(ground + 1);
      if (pace < 0) begin
        hold(P_S3, ground, EDGES);
        hold(P_CMP_EN, start_bit + 16, EDGES);
        return;
      end

      // offset stored after the pacing edge and inside DIV_RST
      store = pace + 1 > ground + 5 ? pace + 1 : ground + 5;
      hold(P_CMP_AZ, store, store + 10);
      release_edge = store + 11;
      for (int j = release_edge; j < EDGES; j++) pins[j][P_DIV_RST] = 1'b0;
      hold(P_S3, ground, release_edge + 1);

      supply_start[p] = release_edge + 1;
      doubled = supply_start[p] + periods(t1);
      ground = doubled + periods(t2);
      hold(P_S1, supply_start[p], doubled);
      hold(P_S2, doubled, ground);
      strobe[p] = p == 0 ? doubled : p == 1 ? ground : ground + 4;
      hold(P_CMP_CLK, strobe[p], strobe[p] + 1);
    end

    // last ground phase, held until TE falls, then the start bit and the pass flags on TDO
    ground_start[3] = ground;
    hold(P_S3, ground, EDGES);
    frame_out = ground + 5;
    flags = {decision[0], decision[1], !decision[2]};
    if (frame_out + 3 < EDGES) begin
      tdo[frame_out]     = 1'b1;
      tdo[frame_out + 1] = flags[2];
      tdo[frame_out + 2] = flags[1];
      tdo[frame_out + 3] = flags[0];
    end
    hold(P_CMP_EN, start_bit + 16, frame_out + 4);
  endtask

endmodule
