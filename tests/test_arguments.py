"""Command-line value types."""

import argparse

import pytest

from rimdrive import arguments


def test_whole_number():
    assert arguments.whole("12") == 12 and arguments.whole("-3") == -3
    for text in ("1.5", "many", ""):
        with pytest.raises(argparse.ArgumentTypeError, match=f"'{text}' is no whole number"):
            arguments.whole(text)


def test_one_of_keeps_the_choice_type():
    levels = arguments.one_of(2, 3)
    assert levels("3") == 3 and levels(2) == 2
    assert arguments.one_of("tone", "envelope")("tone") == "tone"
    for text in ("4", "2.0", "two"):
        with pytest.raises(argparse.ArgumentTypeError, match=f"'{text}' is not one of 2, 3"):
            levels(text)


def test_parser_exits_2_with_the_message(capsys):
    parser = argparse.ArgumentParser(prog="probe")
    parser.add_argument("--levels", type=arguments.one_of(2, 3), metavar=arguments.metavar(2, 3))
    with pytest.raises(SystemExit) as caught:
        parser.parse_args(["--levels", "5"])
    message = capsys.readouterr().err
    print(message)
    assert caught.value.code == 2
    assert "--levels" in message and "'5' is not one of 2, 3" in message
    assert "{2,3}" in parser.format_help()
