"""How a child process of a runner ended, for its error message."""

import signal


def exit_cause(program, returncode):
    """The child's exit status, or the signal that killed it, since a child killed by the
    kernel for memory leaves an empty log behind."""
    if returncode >= 0:
        return f"{program} exited with {returncode}"
    number = -returncode
    try:
        name = signal.Signals(number).name
    except ValueError:
        name = "not a named signal"
    return f"{program} was killed by signal {number} ({name})"
