from cusp.liberty.model import Library
from cusp.liberty.parse import parse_file
from cusp.liberty.write import write_file


def edited(lib_path, tmp_path, name, edit):
    """A copy of the Liberty file lib_path at tmp_path/name, with edit(Library) applied."""
    group = parse_file(lib_path)
    edit(Library(group))
    path = tmp_path / name
    write_file(group, path)
    return path
