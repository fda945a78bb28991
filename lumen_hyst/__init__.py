# =============================================================================
# __init__.py    lumen-hyst package
# =============================================================================

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def layout_module(name):
    """A module of layout/, loaded once under the name the generators import it by."""
    path = ROOT / "layout" / f"{name}.py"
    module = sys.modules.get(name)
    if module is None or Path(getattr(module, "__file__", "") or "").resolve() != path:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules[name] = module
    return module
