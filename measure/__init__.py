# Measurement package for the sign-off benches


class MeasureError(Exception):
    """A problem with a bench's results that must stop the post script."""
