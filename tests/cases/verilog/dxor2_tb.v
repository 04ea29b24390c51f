// Drives every input word into snarl_dxor2_1 and prints one line per word.
`timescale 1ns/1ps
module dxor2_tb;

	reg A, A_N, B, B_N;
	wire Z, Z_N;
	integer word;

	snarl_dxor2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Z(Z), .Z_N(Z_N));

	initial begin
		for (word = 0; word < 16; word = word + 1) begin
			{A, A_N, B, B_N} = word;
			#1 $display("word %b %b %b %b %b %b", A, A_N, B, B_N, Z, Z_N);
		end
		$finish;
	end

endmodule
