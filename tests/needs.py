import importlib
import os
import shutil

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so this test cannot run", pytrace=False)
    return path


def package(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        pytest.fail(f"the Python package {name} cannot be imported ({error}), so this test cannot run", pytrace=False)


def variable(name):
    value = os.environ.get(name)
    if not value:
        pytest.fail(f"the environment variable {name} is not set, so this test cannot run", pytrace=False)
    return value
