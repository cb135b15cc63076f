`timescale 1ns / 1ps

// behavioural stand-in for the macro
module tolrow_seq_macro (
    input  logic        WPH,
    input  logic [3:0]  WROW,
    input  logic [15:0] WDATA,
    input  logic        RPH,
    input  logic [3:0]  RROW,
    output logic [15:0] SO
);

  logic [15:0] rows [0:15];
  logic        wordline;

  // The write lands 1 ns into WPH, as the real wordline waits for the decode
  // replicas. A zero-delay store would copy the old WDATA into the old WROW at
  // every rising edge, before the registers move.
  assign #1 wordline = WPH;

  always @*
    if (wordline)
      rows[WROW] = WDATA;

  // read bitlines precharged to ones outside RPH; the delay stands for the
  // sense path and holds SO past the capturing edge
  assign #0.5 SO = RPH ? rows[RROW] : 16'hffff;

endmodule

module tolrow_seq_tb;

  localparam int RANDOM_CYCLES = 20000;

  localparam int IDLE  = 0;
  localparam int WRITE = 1;
  localparam int READ  = 2;
  localparam int BOTH  = 3;
  localparam int CLASH = 4;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        STBY = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  WA = 4'd0;
  logic [15:0] WD = 16'd0;
  logic        RE = 1'b0;
  logic [3:0]  RA = 4'd0;
  logic [15:0] SO;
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

  tolrow_seq_macro macro (
      .WPH(WPH), .WROW(WROW), .WDATA(WDATA), .RPH(RPH), .RROW(RROW), .SO(SO)
  );

  always #5 CLK = ~CLK;

  int     failures = 0;
  int     checks = 0;
  int     cycles = 0;
  integer seed = 32'h7012;

  task automatic miss(input string what);
    failures++;
    $display("miss %0.3f ns: %s", $realtime, what);
  endtask

  // cycle model
  logic        model_ready = 1'b0;
  logic        model_sby = 1'b0;
  logic        sby_known = 1'b0;
  logic        model_coll = 1'b0;
  logic [15:0] model_rd = 16'd0;
  logic [15:0] rd_known = 16'd0;
  logic        standby_seen = 1'b1;
  logic        read_pending = 1'b0;
  logic [15:0] read_word = 16'd0;
  logic [15:0] read_known = 16'd0;
  logic        collision_pending = 1'b0;
  logic        write_pending = 1'b0;
  logic [15:0] stored [0:15];
  logic [15:0] stored_known [0:15];

  initial
    for (int row = 0; row < 16; row++)
      stored_known[row] = 16'd0;

  // A reset in the cycle of a write moves WROW and WDATA under a running
  // wordline, which may write any row, so every row is forgotten then.
  task automatic model_reset;
    model_ready = 1'b0;
    sby_known = 1'b0;
    model_coll = 1'b0;
    rd_known = 16'd0;
    standby_seen = 1'b1;
    read_pending = 1'b0;
    collision_pending = 1'b0;
    if (write_pending)
      for (int row = 0; row < 16; row++)
        stored_known[row] = 16'd0;
    write_pending = 1'b0;
  endtask

  task automatic model_edge;
    logic served, write, read, clash;
    served = model_ready;
    write = served & WE;
    read = served & RE;
    clash = write & read & (WA == RA);

    // result of the read registered one edge earlier
    if (read_pending) begin
      model_rd = read_word;
      rd_known = read_known;
    end
    model_coll = collision_pending;

    read_pending = read & ~clash;
    read_word = stored[RA];
    read_known = stored_known[RA];
    collision_pending = clash;
    write_pending = write;
    if (write) begin
      stored[WA] = WD;
      stored_known[WA] = 16'hffff;
    end

    // standby
    model_sby = STBY & standby_seen;
    sby_known = 1'b1;
    model_ready = ~STBY;
    standby_seen = STBY;
  endtask

  always @(negedge RST_N)
    model_reset;

  always @(posedge CLK) begin
    cycles++;
    if (RST_N === 1'b1)
      model_edge;
    else
      model_reset;
  end

  // registered outputs, once a cycle in phase A
  always @(posedge CLK) begin
    #2;
    checks += 3;
    if (READY !== model_ready)
      miss($sformatf("READY %b, expected %b", READY, model_ready));
    if (COLL !== model_coll)
      miss($sformatf("COLL %b, expected %b", COLL, model_coll));
    if ((RD & rd_known) !== (model_rd & rd_known))
      miss($sformatf("RD %h, expected %h (known bits %h)", RD, model_rd, rd_known));
    if (sby_known) begin
      checks++;
      if (SBY !== model_sby)
        miss($sformatf("SBY %b, expected %b", SBY, model_sby));
    end
  end

  // standby never overlaps a phase
  wire overlap = SBY & (WPH | RPH);

  always @(posedge overlap) begin
    #0.001;
    if (overlap === 1'b1)
      miss($sformatf("SBY high with WPH %b and RPH %b", WPH, RPH));
  end

  // WPH is a whole phase A, never a pulse left over from the register edge
  always @(posedge WPH) begin
    if (CLK !== 1'b1)
      miss("WPH rises while CLK is low");
    #0.001;
    if (WPH !== 1'b1)
      miss("WPH pulse of zero width");
  end

  // stimulus
  function automatic logic [15:0] random_word;
    return $random(seed);
  endfunction

  function automatic logic [3:0] random_row;
    return $random(seed);
  endfunction

  // inputs change at the falling edge, and the task returns at the next one
  task automatic drive(input logic write, input logic [3:0] write_row, input logic [15:0] word,
                       input logic read, input logic [3:0] read_row, input logic standby);
    WE = write;
    WA = write_row;
    WD = word;
    RE = read;
    RA = read_row;
    STBY = standby;
    @(negedge CLK);
  endtask

  task automatic issue(input int kind, input logic [3:0] row, input logic standby);
    logic [3:0] other;
    other = row ^ (4'd1 + random_row() % 15);
    case (kind)
      IDLE:  drive(1'b0, random_row(), random_word(), 1'b0, random_row(), standby);
      WRITE: drive(1'b1, row, random_word(), 1'b0, other, standby);
      READ:  drive(1'b0, other, random_word(), 1'b1, row, standby);
      BOTH:  drive(1'b1, row, random_word(), 1'b1, other, standby);
      CLASH: drive(1'b1, row, random_word(), 1'b1, row, standby);
    endcase
  endtask

  task automatic read_all;
    for (int row = 0; row < 16; row++)
      issue(READ, row, 1'b0);
    issue(IDLE, 0, 1'b0);
  endtask

  task automatic write_all;
    for (int row = 0; row < 16; row++)
      issue(WRITE, row, 1'b0);
  endtask

  // reset asserted a given time after a rising edge, held over two more edges
  // and released at a falling edge
  task automatic reset_after(input int kind, input logic [3:0] row, input real delay);
    fork
      issue(kind, row, 1'b0);
      begin
        @(posedge CLK);
        #(delay);
        RST_N = 1'b0;
      end
    join
    WE = 1'b0;
    RE = 1'b0;
    repeat (2) @(negedge CLK);
    RST_N = 1'b1;
  endtask

  real reset_delays [0:7] = '{0.5, 1.0, 3.0, 4.5, 5.5, 6.0, 8.0, 9.5};

  initial begin
    // power-up
    #1 RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;

    // commands on the wake-up edge are ignored
    issue(BOTH, 4'd3, 1'b0);
    write_all;
    read_all;

    // each command type, and every pair back to back
    for (int kind = IDLE; kind <= CLASH; kind++)
      issue(kind, random_row(), 1'b0);
    for (int first = IDLE; first <= CLASH; first++)
      for (int second = IDLE; second <= CLASH; second++) begin
        issue(first, random_row(), 1'b0);
        issue(second, random_row(), 1'b0);
      end
    read_all;

    // a collision on every row, each followed by a read of that row
    for (int row = 0; row < 16; row++) begin
      issue(CLASH, row, 1'b0);
      issue(READ, row, 1'b0);
    end

    // collisions back to back, on every row and then on one row
    for (int row = 0; row < 16; row++)
      issue(CLASH, row, 1'b0);
    repeat (4)
      issue(CLASH, 4'd9, 1'b0);
    issue(READ, 4'd9, 1'b0);
    read_all;

    // STBY first seen with each command type, then held with every command type
    for (int kind = IDLE; kind <= CLASH; kind++) begin
      issue(kind, random_row(), 1'b1);
      for (int held = IDLE; held <= CLASH; held++)
        issue(held, random_row(), 1'b1);
      issue(kind, random_row(), 1'b0);
      issue(kind, random_row(), 1'b0);
    end
    read_all;

    // one-cycle standby requests with each command type on both edges
    for (int kind = IDLE; kind <= CLASH; kind++) begin
      issue(kind, random_row(), 1'b1);
      issue(kind, random_row(), 1'b0);
      issue(BOTH, random_row(), 1'b0);
    end
    for (int kind = IDLE; kind <= CLASH; kind++) begin
      issue(kind, random_row(), 1'b1);
      issue(kind, random_row(), 1'b0);
      issue(kind, random_row(), 1'b1);
      issue(kind, random_row(), 1'b0);
    end
    read_all;

    // reset in the middle of a write, then of a read, in both phases
    reset_after(WRITE, 4'd6, 2.5);
    issue(IDLE, 0, 1'b0);
    write_all;
    read_all;
    reset_after(BOTH, 4'd10, 7.5);
    issue(IDLE, 0, 1'b0);
    write_all;
    read_all;
    reset_after(READ, 4'd12, 7.5);
    issue(IDLE, 0, 1'b0);
    read_all;

    // seeded random run: collisions one time in four, standby requests of one
    // to six cycles, and a reset at a random phase about every 2000 cycles
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      logic [3:0] write_row, read_row;
      write_row = random_row();
      read_row = ($random(seed) & 3) == 0 ? write_row : random_row();
      if (($random(seed) & 2047) == 0) begin
        reset_after(BOTH, write_row, reset_delays[$random(seed) & 7]);
      end else if (($random(seed) & 31) == 0) begin
        repeat (1 + ($random(seed) & 32'h7fffffff) % 6)
          drive($random(seed), random_row(), random_word(), $random(seed), random_row(), 1'b1);
      end else begin
        drive($random(seed), write_row, random_word(), $random(seed), read_row, 1'b0);
      end
    end
    read_all;

    repeat (2) @(negedge CLK);
    $display("seq bench: %0d checks over %0d cycles", checks, cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
