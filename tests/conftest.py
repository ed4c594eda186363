import pathlib
import sys

# The tests import make_cases, benches and tools from the tree. Both folders
# go last on the path, so an installed aucro is found before the tree's own.
ROOT = pathlib.Path(__file__).resolve().parent.parent

for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))
