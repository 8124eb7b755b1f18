import json
import zipfile
from pathlib import Path

import numpy as np

from lutrim.errors import DataError


def read_json(path, what="file", hint=""):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DataError(f"{what} {path} is missing{hint}") from None
    except json.JSONDecodeError as exc:
        raise DataError(f"{what} {path}: {exc}") from None


def read_npz(path, keys, what="file"):
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [k for k in keys if k not in data.files]
            if missing:
                raise DataError(f"{what} {path} lacks {', '.join(missing)}")
            return {k: data[k] for k in data.files}
    except FileNotFoundError:
        raise DataError(f"{what} {path} is missing") from None
    except (ValueError, OSError, EOFError, zipfile.BadZipFile) as exc:
        raise DataError(f"{what} {path} cannot be read: {exc}") from None
