"""`cusp char` as typed (design review K3): the argument parsing of cusp.cli.parser(), nothing simulated."""
import pytest

from cusp import cli

TYPED = "char cells.txt --corner tt_025C_1v80 -o out/".split()


def test_typed_command_characterises_the_extracted_netlist():
    args = cli.parser().parse_args(TYPED)
    assert args.run is cli.cmd_char
    assert (args.cells, args.corner, args.netlist, args.output) == ("cells.txt", "tt_025C_1v80", "extracted", "out/")


@pytest.mark.parametrize("netlist", ["plain", "extracted"])
def test_netlist_named_on_the_command_line(netlist):
    assert cli.parser().parse_args(TYPED + ["--netlist", netlist]).netlist == netlist


@pytest.mark.parametrize("words, message", [(["--netlist", "nokit"], "argument --netlist: invalid choice: 'nokit'"),
                                            (["--netlist"], "argument --netlist: expected one argument")])
def test_wrong_or_missing_netlist_exits_2(capsys, words, message):
    with pytest.raises(SystemExit) as e:
        cli.main(TYPED + words)
    assert e.value.code == 2
    err = capsys.readouterr().err.splitlines()
    assert err[-1].startswith(f"cusp char: error: {message}")


def test_help_says_the_default(capsys):
    with pytest.raises(SystemExit) as e:
        cli.parser().parse_args(["char", "--help"])
    assert e.value.code == 0
    assert "extracted (default)" in " ".join(capsys.readouterr().out.split())
