import subprocess

import pytest

import verilog_model
from conftest import REPOSITORY
from verilog_model import tool

MODEL = REPOSITORY / "cells" / "jetsam_dff_1" / "jetsam_dff_1.v"

BENCH = """`timescale 1ns/10ps
module bench;
	reg D, CLK;
	wire Q, Q_N;
	integer failures;

	jetsam_dff_1 dut (.D(D), .CLK(CLK), .Q(Q), .Q_N(Q_N));

	task fail;
		input [8*48-1:0] label;
		begin
			$display("FAIL %0s at %0t: Q=%b Q_N=%b", label, $time, Q, Q_N);
			failures = failures + 1;
		end
	endtask

	task check;
		input [1:0] wanted;
		input [8*48-1:0] label;
		if ({Q, Q_N} !== wanted)
			fail(label);
	endtask

	initial begin
		failures = 0;
		D = 0;
		CLK = 0;
		#10;
STIMULUS
		#10;
		$display("DONE failures=%0d", failures);
		$finish;
	end
endmodule
"""


def simulate(tmp_path, stimulus, specify=False):
    return verilog_model.simulate(MODEL, BENCH, tmp_path, stimulus, specify)


def specify_numbers(statement):
    return verilog_model.specify_numbers(MODEL, statement)


def test_capture_on_rising_edge_only(tmp_path):
    simulate(tmp_path, """
		D = 1; #1 check(2'bxx, "nothing captured yet");
		CLK = 1; #1 check(2'b10, "capture 1");
		D = 0; #1 check(2'b10, "D changes while CLK is high");
		CLK = 0; #1 check(2'b10, "CLK falls");
		D = 1; #1 D = 0; #1 check(2'b10, "D changes while CLK is low");
		CLK = 1; #1 check(2'b01, "capture 0");
		CLK = 0; D = 1; #1 check(2'b01, "hold 0");
		CLK = 1; #1 check(2'b10, "capture 1 again");
""")


def test_q_n_is_the_complement(tmp_path):
    simulate(tmp_path, """
		repeat (3) begin
			D = ~D; #1 CLK = 1; #1 CLK = 0; #1;
			if (Q !== D || Q_N !== ~D) fail("Q_N against Q");
		end
		D = 1'bx; #1 CLK = 1; #1 check(2'bxx, "x gives x on both");
""")


def test_unknown_data_gives_x(tmp_path):
    simulate(tmp_path, """
		D = 1; #1 CLK = 1; #1 CLK = 0; #1 check(2'b10, "capture 1");
		D = 1'bx; #1 check(2'b10, "D x while CLK is low");
		CLK = 1; #1 check(2'bxx, "D x at the edge");
		CLK = 0; D = 0; #1 CLK = 1; #1 check(2'b01, "capture 0");
		CLK = 0; D = 1'bz; #1 CLK = 1; #1 check(2'bxx, "D z at the edge");
		CLK = 0; D = 1; #1 CLK = 1; #1 check(2'b10, "capture 1 again");
		D = 1'bx; #1 check(2'b10, "D x while CLK is high");
""")


def test_unknown_clock_gives_x(tmp_path):
    simulate(tmp_path, """
		D = 1; #1 CLK = 1; #1 CLK = 0; #1 check(2'b10, "capture 1");
		CLK = 1'bx; #1 check(2'b10, "CLK x with D equal to Q");
		D = 0; #1 check(2'bxx, "D differs from Q while CLK is x");
		CLK = 0; #1 CLK = 1; #1 check(2'b01, "capture 0");
		CLK = 0; D = 1; #1 CLK = 1'bx; #1 check(2'bxx, "CLK goes x with D differing from Q");
		CLK = 0; #1 CLK = 1; #1 CLK = 0; #1 check(2'b10, "capture 1 again");
		D = 0; #1 CLK = 1'bz; #1 check(2'bxx, "CLK goes z with D differing from Q");
		CLK = 0; #1 CLK = 1; #1 check(2'b01, "capture 0 again");
		CLK = 1'bx; #1 CLK = 1; #1 check(2'b01, "x to 1 with D equal to Q");
		D = 1; #1 CLK = 0; #1 CLK = 1; #1 check(2'b10, "capture 1 after x");
""")


def test_notifier_sets_x(tmp_path):
    simulate(tmp_path, """
		D = 1; #1 CLK = 1; #1 CLK = 0; #1 check(2'b10, "capture 1");
		dut.notifier = 1'b0; #1 check(2'bxx, "notifier toggles");
		CLK = 1; #1 check(2'b10, "next capture");
		dut.notifier = 1'b1; #1 check(2'bxx, "notifier toggles again");
""")


def test_path_delays_follow_the_specify_block(tmp_path):
    q_rise, q_fall = specify_numbers("(posedge CLK => (Q +:")
    q_n_rise, q_n_fall = specify_numbers("(posedge CLK => (Q_N -:")
    # the 10 ps time precision rounds the delays, so each edge is sampled 30 ps either side
    simulate(tmp_path, f"""
		D = 0; #1 CLK = 1; #5 CLK = 0; D = 1; #4;
		CLK = 1;
		fork
			begin #{q_rise - 0.03:.2f} if (Q !== 1'b0) fail("Q early"); end
			begin #{q_rise + 0.03:.2f} if (Q !== 1'b1) fail("Q late"); end
			begin #{q_n_fall - 0.03:.2f} if (Q_N !== 1'b1) fail("Q_N early"); end
			begin #{q_n_fall + 0.03:.2f} if (Q_N !== 1'b0) fail("Q_N late"); end
		join
		#5 CLK = 0; D = 0; #5;
		CLK = 1;
		fork
			begin #{q_fall - 0.03:.2f} if (Q !== 1'b1) fail("Q early"); end
			begin #{q_fall + 0.03:.2f} if (Q !== 1'b0) fail("Q late"); end
			begin #{q_n_rise - 0.03:.2f} if (Q_N !== 1'b0) fail("Q_N early"); end
			begin #{q_n_rise + 0.03:.2f} if (Q_N !== 1'b1) fail("Q_N late"); end
		join
""", specify=True)


# listed miss: Icarus 13 warns "Timing checks are not supported" and runs no $setuphold or
# $width, so the notifier never moves and Q keeps the late D
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="Icarus 13 runs no timing checks")
def test_setup_violation_gives_x(tmp_path):
    # the D edge with the larger setup limit, since either limit can be negative
    rising = specify_numbers("$setuphold (posedge CLK, posedge D")[0]
    falling = specify_numbers("$setuphold (posedge CLK, negedge D")[0]
    setup, before, after = max((rising, 0, 1), (falling, 1, 0))
    # pytest.fail rather than assert, so that this is no expected failure
    if setup <= 0.002:
        pytest.fail(f"the setup limit {setup} ns is too small to be violated on the model's 1 ps grid")
    simulate(tmp_path, f"""
		D = {before}; #1 CLK = 1; #5 CLK = 0; #5 check(2'b{before}{after}, "capture");
		D = {after}; #{setup / 2:.3f} CLK = 1; #5 check(2'bxx, "D changes inside the setup time");
""", specify=True)


def test_yosys_reads_the_model():
    for script in (f"read_verilog -lib {MODEL}", f"read_verilog {MODEL}"):
        result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"yosys -p '{script}':\n{result.stdout}{result.stderr}"


def test_verilator_lint():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(MODEL)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
