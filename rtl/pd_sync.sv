module pd_sync (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic [3:0] up,
  input  logic [3:0] dn,
  input  logic [3:0] lateup,
  input  logic [3:0] latedn,
  output logic [3:0] up_sync,
  output logic [3:0] dn_sync,
  output logic [3:0] lateup_sync,
  output logic [3:0] latedn_sync,
  output logic       pd_clr
);

  logic [15:0] first;
  logic [15:0] second;
  logic        rise_toggle;
  logic        fall_toggle;

  // two-flop synchronisers
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 16'd0;
      second <= 16'd0;
    end else begin
      first  <= {latedn, lateup, dn, up};
      second <= first;
    end
  end

  assign {latedn_sync, lateup_sync, dn_sync, up_sync} = second;

  // clear request
  // pd_clr is high from every rising wclk to the next falling one, right after the first
  // synchroniser stage has taken the flags. The lane's clrpulse turns each rising edge into a
  // clear of about 1 ns, so the pds gather decisions for the rest of the word clock.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      rise_toggle <= 1'b0;
    else
      rise_toggle <= ~rise_toggle;
  end

  always_ff @(negedge wclk or negedge rst_n) begin
    if (!rst_n)
      fall_toggle <= 1'b0;
    else
      fall_toggle <= rise_toggle;
  end

  assign pd_clr = rise_toggle ^ fall_toggle;

endmodule
