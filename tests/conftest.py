import functools
import shutil


def needs(tool):
    """A test that runs a tool fails, never skips, when the tool is not on PATH: a check that cannot run is not
    a pass."""
    def decorate(test):
        @functools.wraps(test)
        def wrapped(*args, **kwargs):
            assert shutil.which(tool), f"{tool} is not on PATH, so this test cannot run"
            return test(*args, **kwargs)
        return wrapped
    return decorate
