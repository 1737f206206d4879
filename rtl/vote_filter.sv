module vote_filter (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] settle,
  input  logic       up,
  input  logic       dn,
  output logic       done,
  output logic       vote_up,
  output logic       vote_dn
);

  logic       busy;
  logic [3:0] wait_count;
  logic [2:0] reads;
  logic [3:0] up_count;
  logic [3:0] dn_count;
  logic [3:0] up_next;
  logic [3:0] dn_next;

  assign up_next = up_count + {3'd0, up & ~dn};
  assign dn_next = dn_count + {3'd0, dn & ~up};

  // majority of 8 one-sided reads
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      wait_count <= 4'd0;
      reads      <= 3'd0;
      up_count   <= 4'd0;
      dn_count   <= 4'd0;
      done       <= 1'b0;
      vote_up    <= 1'b0;
      vote_dn    <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        wait_count <= settle;
        reads      <= 3'd0;
        up_count   <= 4'd0;
        dn_count   <= 4'd0;
      end else if (busy) begin
        if (wait_count != 4'd0) begin
          wait_count <= wait_count - 4'd1;
        end else begin
          up_count <= up_next;
          dn_count <= dn_next;
          reads    <= reads + 3'd1;
          if (reads == 3'd7) begin
            busy    <= 1'b0;
            done    <= 1'b1;
            vote_up <= up_next >= 4'd5;
            vote_dn <= dn_next >= 4'd5;
          end
        end
      end
    end
  end

endmodule
