import pytest

from domlet import cli


@pytest.mark.parametrize("command", sorted(cli.NOT_BUILT))
def test_unbuilt_command_exits_2_with_one_line(command, capsys):
    assert cli.main([command, "--device", "nokit"]) == 2
    message = capsys.readouterr().err.strip()
    assert message.count("\n") == 0
    assert message.startswith(f"domlet {command}:") and "not built yet" in message


def test_unknown_command_is_refused():
    with pytest.raises(SystemExit) as stop:
        cli.main(["nokit"])
    assert stop.value.code == 2


def test_schematic_unknown_cell_fails(capsys):
    assert cli.main(["schematic", "lif_nokit"]) == 1
    assert "unknown cell 'lif_nokit'" in capsys.readouterr().err


def test_schematic_stray_argument_is_refused():
    with pytest.raises(SystemExit):
        cli.main(["schematic", "--corner", "tt"])
