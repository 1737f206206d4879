module prbs_check (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic [7:0] word,
  output logic [3:0] errors,
  output logic       nonzero
);

  logic [6:0]  history;
  logic [14:0] stream;
  logic [7:0]  mismatch;
  logic [3:0]  count;

  // x^7 + x^6 + 1: every bit is predicted from the bits 6 and 7 before it
  assign stream = {word, history};

  always_comb begin
    count = 4'd0;
    for (int j = 0; j < 8; j++) begin
      mismatch[j] = stream[7 + j] ^ stream[1 + j] ^ stream[j];
      count = count + {3'd0, mismatch[j]};
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 7'd0;
      errors  <= 4'd0;
      nonzero <= 1'b0;
    end else begin
      history <= word[7:1];
      errors  <= count;
      nonzero <= |word;
    end
  end

endmodule
