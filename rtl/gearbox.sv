module gearbox (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  output logic [15:0] data,
  output logic        oclk
);

  logic [7:0] older;

  // data changes on the falling oclk, so it is steady at the rising one
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      oclk  <= 1'b0;
      older <= 8'd0;
      data  <= 16'd0;
    end else begin
      oclk <= ~oclk;
      if (oclk)
        data <= {word, older};
      else
        older <= word;
    end
  end

endmodule
