from pathlib import Path

from kick.errors import KickError
from kick.spec import read_toml

# pyproject.toml alone marks any Python project, and signoff/vco.toml alone can be a copied configuration
MARKER = ("pyproject.toml", "signoff/vco.toml")


def project_root(start=None):
    """Nearest folder at or above start (the working directory) that holds both files of the marker."""
    start = Path.cwd() if start is None else Path(start)
    start = start.resolve()
    for folder in (start, *start.parents):
        if all((folder / name).is_file() for name in MARKER):
            # A marker that does not parse stops the search, because the next project up would be written instead.
            for name in MARKER:
                read_toml(folder / name)
            return folder
    raise KickError(start, "(project)", f"neither this folder nor one above it holds {' and '.join(MARKER)}; "
                    "run kick inside the project")


def project_file(relative, given=None):
    """The given path, or the file at relative under the project root when none is given."""
    return Path(given) if given is not None else project_root() / relative
