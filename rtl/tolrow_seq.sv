`timescale 1ns / 1ps

module tolrow_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        STBY,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        RE,
    input  logic [3:0]  RA,
    input  logic [15:0] SO,
    output logic [15:0] RD,
    output logic        COLL,
    output logic        READY,
    output logic [3:0]  WROW,
    output logic [15:0] WDATA,
    output logic        WPH,
    output logic [3:0]  RROW,
    output logic        RPH,
    output logic        PRE_B,
    output logic        SBY
);

  logic write_open;
  logic read_served;
  logic read_collided;
  logic write_go;
  logic read_go;
  logic clash;

  assign write_go = READY & WE;
  assign clash    = READY & WE & RE & (WA == RA);
  assign read_go  = READY & RE & ~clash;

  // standby and wake-up
  // Reset is the standby state, so a held reset keeps the feet raised and the
  // bitlines parked. SBY rises one edge after READY falls, once no wordline of
  // the last served command can still be high.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      READY <= 1'b0;
      SBY   <= 1'b1;
    end else begin
      READY <= ~STBY;
      SBY   <= STBY & ~READY;
    end
  end

  // write port
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      WROW  <= 4'd0;
      WDATA <= 16'd0;
    end else begin
      if (write_go) begin
        WROW  <= WA;
        WDATA <= WD;
      end
    end
  end

  // read port and read data
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_served   <= 1'b0;
      read_collided <= 1'b0;
      RROW          <= 4'd0;
      RD            <= 16'd0;
      COLL          <= 1'b0;
    end else begin
      read_served   <= read_go;
      read_collided <= clash;
      if (read_go)
        RROW <= RA;
      if (read_served)
        RD <= SO;
      COLL <= read_collided;
    end
  end

  // write clock gate
  // The enable is latched while CLK is low, so it is steady when CLK rises and
  // WPH is a clean phase A pulse. A plain AND with the registered enable would
  // pass a short pulse after the last write, while that enable falls.
  always_latch begin
    if (!RST_N)
      write_open <= 1'b0;
    else if (!CLK)
      write_open <= write_go;
  end

  // phases
  assign WPH   = write_open & CLK;
  assign RPH   = read_served & ~CLK;
  assign PRE_B = ~CLK | SBY;

endmodule
