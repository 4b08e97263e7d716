"""Paths in generated documents"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTSIDE = "a folder outside the repository"

# An absolute path starts a line or follows a space, an equals sign, a quote or an opening bracket, so that
# '+/-7%' and 'mV/V' are left alone. It ends at a space, a quote, a bracket or a separator of a table or list.
START = r"(?:^|(?<=[\s=('\"`\[]))"
REST = r"[^\s'\"`()\[\]|;,]*"


def repository_path(path, root=ROOT):
    """path relative to the repository root, or its name in a folder outside the repository."""
    path = Path(path)
    if not path.is_absolute():
        path = Path.cwd() / path
    for base in dict.fromkeys([Path(root), Path(root).resolve()]):
        for candidate in dict.fromkeys([path, path.resolve()]):
            if candidate.is_relative_to(base):
                return candidate.relative_to(base).as_posix()
    return f"{path.name} in {OUTSIDE}" if path.name else OUTSIDE


def relative_paths(text, root=ROOT):
    """text with every absolute path in it written as repository_path writes it."""
    def shown(match):
        found = match.group(0)
        path = found.rstrip(".:")
        return repository_path(path, root) + found[len(path):]

    # match the root by itself first, because a space in its name would end the general pattern
    for base in dict.fromkeys([str(root), str(Path(root).resolve())]):
        text = re.sub(START + re.escape(base) + r"(?=/|[\s'\"`()\[\]|;,:.]|$)" + REST, shown, text, flags=re.M)
    return re.sub(START + "/" + REST, shown, text, flags=re.M)
