import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import join  # noqa: E402

RTL = """module pair (
    input  logic       clk,
    input  logic [1:0] pins,
    output logic [1:0] codes
);

  logic [1:0] middle;
  logic       ready;

  first #(
      .SIZE(2)
  ) one (
      .clk(clk), .pins(pins), .middle(middle), .ready(ready)
  );

  second two (.clk(clk), .{second_input}(middle), .ready(ready), .codes(codes));

endmodule
"""

# split ports as the project's synthesis writes them, buses as the stock flow does
FIRST = """module first(clk, \\pins[0] , \\pins[1] , \\middle[0] , \\middle[1] , ready);
  input clk;
  input \\pins[0] ;
  input \\pins[1] ;
  output \\middle[0] ;
  output \\middle[1] ;
  output ready;
endmodule
"""

SECOND = """module second(clk, middle, ready, codes);
  input clk;
  input [{msb}:0] middle;
  input ready;
  output [1:0] codes;
endmodule
"""


def joined(second_input="middle", msb=1, first=FIRST):
    return join.join(RTL.replace("{second_input}", second_input), "pair", [first, SECOND.format(msb=msb)])


def test_join_wires_split_and_bus_ports():
    text = joined()
    assert "module pair (clk, pins, codes);" in text
    assert "  input [1:0] pins;" in text
    assert "  wire [1:0] middle;" in text
    assert ".\\pins[1] (pins[1])" in text
    assert ".\\middle[0] (middle[0])" in text
    assert "second two (\n    .clk(clk),\n    .middle(middle)," in text
    assert ".codes(codes)" in text


def test_port_left_open_fails():
    with pytest.raises(join.JoinError):
        joined(second_input="other")


def test_width_mismatch_fails():
    with pytest.raises(join.JoinError):
        joined(msb=2)


def test_second_driver_fails():
    with pytest.raises(join.JoinError):
        joined(first=FIRST.replace("input clk;", "output clk;"))


def test_missing_netlist_fails():
    with pytest.raises(join.JoinError):
        join.join(RTL.replace("{second_input}", "middle"), "pair", [FIRST])


def test_gap_in_split_bits_fails():
    with pytest.raises(join.JoinError):
        join.gate_ports(FIRST.replace("\\pins[1]", "\\pins[2]"))


def test_project_pair_joins():
    rtl = (ROOT / "rtl" / "funcal_digital.sv").read_text()
    ports, _, instances = join.rtl_top(rtl, "funcal_digital")
    assert [cell for cell, _, _ in instances] == ["funcal_ctrl", "funcal_aon"]
    assert ports["tcode"] == ("input", 4)
    assert ports["dout"] == ("output", 10)
