`timescale 1ns/1ps
module counter_bench;
  reg a = 0, clk = 0, reset_b = 0, counting = 0, s = 0;
  wire y, q0, q1, q2, q3, qs, qp;
  integer edges = 0;

  yarrow_block dut (.A(a), .Y(y), .CLK(clk), .RESET_B(reset_b), .Q0(q0), .Q1(q1), .Q2(q2), .Q3(q3), .S(s), .QS(qs), .QP(qp));

  // rising edges at 10, 30, 50 ns and on; S, which the DICE flop samples, toggles 5 ns after each
  always #10 clk = ~clk;
  always @(posedge clk) #5 s = ~s;

  task show(input [47:0] label);
    $display("%0s %0d %b %b%b%b%b %b %b", label, edges, dut.rst_b, q0, q1, q2, q3, qs, qp);
  endtask

  task release_reset;
    begin
      reset_b = 1;
      edges = 0;
      counting = 1;
    end
  endtask

  always @(posedge clk)
    if (counting) begin
      edges = edges + 1;
      #3 show("edge");
    end

  initial begin
    // the chain settles in about 6 ns with the models' path delays
    #9 $display("chain %b %b", a, y);
    show("reset");
    a = 1;
    #12 $display("chain %b %b", a, y);

    // release between edges, then two periods of the counter
    #5 release_reset;
    repeat (14) @(posedge clk);

    // a short clear 5 ns after an edge, and a second release
    #5 reset_b = 0;
    #1 show("clear");
    #3 release_reset;
    repeat (4) @(posedge clk);
    #4 $finish;
  end
endmodule
