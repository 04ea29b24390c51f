// Steps snarl_sdfrq_1 through capture, scan select and clear, one line per step.
`timescale 1ns/1ps
module sdfrq_tb;

	reg D, SI, SE, CLK, RN;
	wire Q;

	snarl_sdfrq_1 dut (.D(D), .SI(SI), .SE(SE), .CLK(CLK), .RN(RN), .Q(Q));

	task step(input [4:0] word);
		begin
			{D, SI, SE, CLK, RN} = word;
			#1 $display("word %b %b %b %b %b %b", D, SI, SE, CLK, RN, Q);
		end
	endtask

	initial begin
		// capture on the rising edge only
		step(5'b10001);
		step(5'b10011);
		step(5'b00011);
		step(5'b00001);
		step(5'b00011);

		// scan select
		step(5'b01101);
		step(5'b01111);
		step(5'b10101);
		step(5'b10111);
		step(5'b10001);
		step(5'b10011);

		// clear with CLK high, an edge during clear, release with CLK high
		step(5'b10010);
		step(5'b10000);
		step(5'b10010);
		step(5'b10011);
		step(5'b10001);
		step(5'b10011);

		// clear with CLK low, release with CLK low
		step(5'b10001);
		step(5'b10000);
		step(5'b10001);
		step(5'b10011);
		$finish;
	end

endmodule
