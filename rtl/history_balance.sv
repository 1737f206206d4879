module history_balance #(
  parameter bit ODD   = 1'b0,
  parameter bit MINUS = 1'b0
) (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic [7:0] word,
  input  logic [2:0] previous,
  input  logic       count,
  input  logic       clear,
  input  logic [3:0] tolerance,
  output logic       balanced
);

  localparam logic signed [7:0] LIMIT = 8'sd100;
  localparam int FIRST = ODD ? 4 : 3;

  logic        [10:0]      bits;
  logic signed [7:0]       ones_two, ones_three, zeros_two, zeros_three;
  logic signed [3:0]       delta_ones_two, delta_ones_three, delta_zeros_two, delta_zeros_three;
  logic                    selected;
  logic signed [7:0]       bound;

  // bits[3 + j] is word[j], bits[2:0] the last three bits of the word before
  assign bits = {word, previous};

  // selected decisions of this slicer in the word
  always_comb begin
    delta_ones_two    = '0;
    delta_ones_three  = '0;
    delta_zeros_two   = '0;
    delta_zeros_three = '0;
    selected          = 1'b0;
    for (int k = 0; k < 4; k++) begin
      selected = MINUS ? ~bits[FIRST + 2 * k - 1] : bits[FIRST + 2 * k - 1];
      if (selected) begin
        if (bits[FIRST + 2 * k]) begin
          delta_ones_two   = delta_ones_two + (bits[FIRST + 2 * k - 2] ? 4'sd1 : -4'sd1);
          delta_ones_three = delta_ones_three + (bits[FIRST + 2 * k - 3] ? 4'sd1 : -4'sd1);
        end else begin
          delta_zeros_two   = delta_zeros_two + (bits[FIRST + 2 * k - 2] ? 4'sd1 : -4'sd1);
          delta_zeros_three = delta_zeros_three + (bits[FIRST + 2 * k - 3] ? 4'sd1 : -4'sd1);
        end
      end
    end
  end

  function automatic logic signed [7:0] accumulate(input logic signed [7:0] total,
                                                   input logic signed [3:0] delta);
    logic signed [8:0] sum;
    sum = total + delta;
    if (sum > LIMIT)
      return LIMIT;
    else if (sum < -LIMIT)
      return -LIMIT;
    else
      return sum[7:0];
  endfunction

  // running counts across read windows
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      ones_two    <= '0;
      ones_three  <= '0;
      zeros_two   <= '0;
      zeros_three <= '0;
    end else if (clear) begin
      ones_two    <= '0;
      ones_three  <= '0;
      zeros_two   <= '0;
      zeros_three <= '0;
    end else if (count) begin
      ones_two    <= accumulate(ones_two, delta_ones_two);
      ones_three  <= accumulate(ones_three, delta_ones_three);
      zeros_two   <= accumulate(zeros_two, delta_zeros_two);
      zeros_three <= accumulate(zeros_three, delta_zeros_three);
    end
  end

  assign bound = {4'd0, tolerance};

  assign balanced = ones_two <= bound && ones_two >= -bound
                 && ones_three <= bound && ones_three >= -bound
                 && zeros_two <= bound && zeros_two >= -bound
                 && zeros_three <= bound && zeros_three >= -bound;

endmodule
