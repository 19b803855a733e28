# Measurement package for the sign-off benches

import os
from pathlib import Path


class MeasureError(Exception):
    """A problem with a bench's results that must stop the post script."""


def run_folder():
    """Return the run folder that signoff gives a post script in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder
