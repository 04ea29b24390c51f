`timescale 1ns/1ps

module inv_delay_tb;
	reg A;
	wire Y;

	snarl_inv_1 dut (.A(A), .Y(Y));

	always @(Y)
		$display("edge %0.4f %b", $realtime, Y);

	initial begin
		A = 1'b0;
		#1 A = 1'b1;
		#1 A = 1'b0;
		#1 $finish;
	end
endmodule
