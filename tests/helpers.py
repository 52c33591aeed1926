"""Helpers shared by the command-line tests."""


def one_line_error(capsys):
    """The error a command printed, which must be a single line."""
    message = capsys.readouterr().err.strip()
    assert message.count("\n") == 0, message
    return message
