// Test sequencer

`timescale 1ns/1ps

module seq (
  input  logic TCK,
  input  logic TE,
  input  logic TDI,
  output logic TDO,
  output logic S1,
  output logic S2,
  output logic S3,
  output logic DIV_RST,
  output logic CMP_CLK,
  output logic CMP_EN,
  output logic CMP_AZ,
  input  logic CMP_OUT
);

  // states and the outputs each holds high
  //
  //   state    high                           next
  //   IDLE     -                              TDI read as 1 (start bit)
  //   LOAD     -                              16 bits read, T1 then T2
  //   PREP     S3, DIV_RST from 4 periods in  pacing edge seen and 5
  //                                           periods in
  //   STORE    S3, DIV_RST, CMP_AZ for the    11 periods
  //            first 10 periods
  //   RELEASE  S3                             one period
  //   SUPPLY   S1                             T1 periods
  //   DOUBLED  S2                             T2 periods, then PREP or GROUND
  //   GROUND   S3, CMP_CLK 4 periods in       5 periods
  //   SEND     S3, TDO (1, supply, doubled    4 bits
  //            and ground pass flags)
  //   DONE     S3                             TE low
  //
  // CMP_EN is high from the first PREP to the end of SEND.
  typedef enum logic [3:0] {
    IDLE, LOAD, PREP, STORE, RELEASE, SUPPLY, DOUBLED, GROUND, SEND, DONE
  } state_t;

  state_t      state;
  logic [1:0]  sync;
  logic        rst_n;
  logic [15:0] times;
  logic [7:0]  count;
  logic [1:0]  pulse;
  logic        tdi_last;
  logic        paced;
  logic [1:0]  result;
  logic [3:0]  frame_out;

  wire [7:0] t1 = times[15:8];
  wire [7:0] t2 = times[7:0];

  // release the reset through two flops
  always_ff @(posedge TCK or negedge TE)
    if (!TE) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // detect the pacing edge
  // Only an edge whose high sample comes after S3 rises counts, so neither
  // the frame's own bits nor a TDI left high from the last pulse can pace.
  always_ff @(posedge TCK or negedge rst_n)
    if (!rst_n) begin
      tdi_last <= 1'b0;
      paced    <= 1'b0;
    end else begin
      tdi_last <= TDI;
      paced    <= (state == PREP) && (paced || (TDI && !tdi_last));
    end

  // read the comparator
  // CMP_CLK is high for one period, so CMP_OUT is read on the edge where it
  // falls.
  always_ff @(posedge TCK or negedge rst_n)
    if (!rst_n) result <= 2'b00;
    else if (CMP_CLK) result <= {result[0], CMP_OUT};

  // step through the frame and the pulses
  always_ff @(posedge TCK or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      times     <= 16'd0;
      count     <= 8'd0;
      pulse     <= 2'd0;
      frame_out <= 4'b0000;
      S1        <= 1'b0;
      S2        <= 1'b0;
      S3        <= 1'b0;
      DIV_RST   <= 1'b0;
      CMP_CLK   <= 1'b0;
      CMP_EN    <= 1'b0;
      CMP_AZ    <= 1'b0;
    end else begin
      CMP_CLK   <= 1'b0;
      frame_out <= {frame_out[2:0], 1'b0};
      if (count != 8'hff) count <= count + 8'd1;

      case (state)
        IDLE:
          if (TDI) begin
            state <= LOAD;
            count <= 8'd0;
          end

        LOAD: begin
          times <= {times[14:0], TDI};
          if (count == 8'd15) begin
            state  <= PREP;
            count  <= 8'd0;
            S3     <= 1'b1;
            CMP_EN <= 1'b1;
          end
        end

        // Raise DIV_RST only after S3 has been high four periods, so OUT is
        // at ground before Ct's midpoint is pulled down. Start the offset
        // storage only after the pacing edge, because the tester moves VREF
        // during the wait and the offset must be stored at the new
        // reference.
        PREP: begin
          if (count == 8'd3) DIV_RST <= 1'b1;
          if (count >= 8'd4 && paced) begin
            state  <= STORE;
            count  <= 8'd0;
            CMP_AZ <= 1'b1;
          end
        end

        // Store the offset for 10 periods, as long as the trip points were
        // measured with, and reconnect TAP a period before its reset opens.
        STORE: begin
          if (count == 8'd9) CMP_AZ <= 1'b0;
          if (count == 8'd10) begin
            state   <= RELEASE;
            DIV_RST <= 1'b0;
          end
        end

        // Keep S3 high while the divider takes its zero, then start T1.
        RELEASE: begin
          state <= SUPPLY;
          count <= 8'd1;
          S3    <= 1'b0;
          S1    <= 1'b1;
        end

        // A count of 0 runs as one period.
        SUPPLY:
          if (count >= t1) begin
            state   <= DOUBLED;
            count   <= 8'd1;
            S1      <= 1'b0;
            S2      <= 1'b1;
            CMP_CLK <= (pulse == 2'd0);
          end

        DOUBLED:
          if (count >= t2) begin
            state   <= PREP;
            if (pulse == 2'd2) state <= GROUND;
            count   <= 8'd0;
            pulse   <= pulse + 2'd1;
            S2      <= 1'b0;
            S3      <= 1'b1;
            CMP_CLK <= (pulse == 2'd1);
          end

        // Strobe four periods into ground, then load the start bit and the
        // flags. The ground flag is inverted because that screen passes below
        // its setting. S3 stays high until TE falls, because the CMUT still
        // rings and a floating OUT would swing below VSS.
        GROUND: begin
          if (count == 8'd3) CMP_CLK <= 1'b1;
          if (count == 8'd4) begin
            state     <= SEND;
            count     <= 8'd0;
            frame_out <= {1'b1, result, !CMP_OUT};
          end
        end

        SEND:
          if (count == 8'd3) begin
            state  <= DONE;
            CMP_EN <= 1'b0;
          end

        default: ;
      endcase
    end

  // drive TDO on the falling edge
  always_ff @(negedge TCK or negedge rst_n)
    if (!rst_n) TDO <= 1'b0;
    else        TDO <= frame_out[3];

endmodule
