"""cusp commands run as the user types them: in this process (cli.main) or through the
installed `cusp` script beside this Python."""
import subprocess
import sys
from pathlib import Path

from cusp import cli

CASES = Path(__file__).parent / "cases" / "liberty"


def cusp(capsys, *argv) -> tuple[int, str, str]:
    """cli.main(argv) in this process: exit code, standard output, standard error."""
    capsys.readouterr()
    try:
        code = cli.main([str(a) for a in argv])
    except SystemExit as e:
        code = e.code
    out, err = capsys.readouterr()
    return code, out, err


def typed(*argv, cwd=None) -> subprocess.CompletedProcess:
    """The installed `cusp` script with argv, text output captured."""
    exe = Path(sys.executable).with_name("cusp")
    assert exe.is_file(), f"no cusp script beside {sys.executable}: install the package (pip install -e .)"
    return subprocess.run([str(exe), *map(str, argv)], capture_output=True, text=True, cwd=cwd, timeout=300)


def one_line_error(err: str, command: str) -> str:
    """The one error line of `cusp COMMAND` on standard error, checked for its form."""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"cusp {command}: error: "), err
    return lines[0]
