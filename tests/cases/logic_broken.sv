module illa_gainctl (input logic clk;
endmodule
