`timescale 1ns / 1ps

module tolrow_seq_reset_tb;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        STBY = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  WA = 4'd0;
  logic [15:0] WD = 16'd0;
  logic        RE = 1'b0;
  logic [3:0]  RA = 4'd0;
  logic [15:0] SO = 16'hffff;
  logic [15:0] RD;
  logic        COLL;
  logic        READY;
  logic [3:0]  WROW;
  logic [15:0] WDATA;
  logic        WPH;
  logic [3:0]  RROW;
  logic        RPH;
  logic        PRE_B;
  logic        SBY;

  tolrow_seq dut (
      .CLK(CLK), .RST_N(RST_N), .STBY(STBY), .WE(WE), .WA(WA), .WD(WD), .RE(RE), .RA(RA),
      .SO(SO), .RD(RD), .COLL(COLL), .READY(READY), .WROW(WROW), .WDATA(WDATA), .WPH(WPH),
      .RROW(RROW), .RPH(RPH), .PRE_B(PRE_B), .SBY(SBY)
  );

  always #5 CLK = ~CLK;

  // SO is a known word that changes every cycle, so that each captured read
  // differs from the last
  always @(negedge CLK)
    SO = {SO[14:0], SO[15] ^ SO[13] ^ SO[12] ^ SO[10]} ^ 16'h0001;

  wire [45:0] outputs = {RD, COLL, READY, WROW, WDATA, WPH, RROW, RPH, PRE_B, SBY};

  int unknown_outputs = 0;
  int samples = 0;
  int reported = 0;
  logic counting = 1'b0;

  task automatic sample;
    int unknown;
    unknown = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown++;
    samples++;
    unknown_outputs += unknown;
    if (unknown != 0 && reported < 20) begin
      reported++;
      $display("unknown at %0.3f ns: RD %h COLL %b READY %b WROW %h WDATA %h WPH %b RROW %h RPH %b PRE_B %b SBY %b",
               $realtime, RD, COLL, READY, WROW, WDATA, WPH, RROW, RPH, PRE_B, SBY);
    end
  endtask

  // every 0.5 ns, clear of the clock edges
  initial begin
    #0.1;
    forever begin
      if (counting)
        sample;
      #0.5;
    end
  end

  // inputs change at the falling edge, and the task returns at the next one
  task automatic drive(input logic write, input logic [3:0] write_row, input logic read,
                       input logic [3:0] read_row);
    WE = write;
    WA = write_row;
    WD = {write_row, ~write_row, write_row, ~write_row};
    RE = read;
    RA = read_row;
    @(negedge CLK);
  endtask

  task automatic traffic(input int count);
    for (int cycle = 0; cycle < count; cycle++)
      drive(1'b1, cycle, 1'b1, cycle + 5);
    drive(1'b1, 4'd7, 1'b1, 4'd7);
    drive(1'b0, 4'd0, 1'b1, 4'd7);
  endtask

  // a write and a read registered, reset asserted the given time after that
  // edge, held over two more edges, and released the given time after the
  // last of them
  task automatic reset_in_flight(input real assert_delay, input real release_delay);
    fork
      drive(1'b1, 4'd2, 1'b1, 4'd11);
      begin
        @(posedge CLK);
        #(assert_delay);
        RST_N = 1'b0;
      end
    join
    WE = 1'b0;
    RE = 1'b0;
    repeat (2) @(posedge CLK);
    #(release_delay);
    RST_N = 1'b1;
    @(negedge CLK);
  endtask

  initial begin
    // power-up: inputs known, flops and latch unknown until reset
    #1 RST_N = 1'b0;
    counting = 1'b1;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    traffic(6);

    // phase A, with the write pulse running, released in phase B
    reset_in_flight(2.5, 7.5);
    traffic(6);

    // phase B, with the read phase running, released in phase A
    reset_in_flight(7.5, 2.5);
    traffic(6);

    // phase A again, released in phase A, then standby and wake-up
    reset_in_flight(1.0, 1.0);
    traffic(3);
    STBY = 1'b1;
    repeat (3) @(negedge CLK);
    STBY = 1'b0;
    traffic(3);

    $display("reset test: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
