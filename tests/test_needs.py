import pytest

from tests import needs


def test_missing_tool_fails():
    with pytest.raises(pytest.fail.Exception, match="no-such-tool is not on the PATH"):
        needs.tool("no-such-tool")


def test_missing_package_fails():
    with pytest.raises(pytest.fail.Exception, match="no_such_package cannot be imported"):
        needs.package("no_such_package")


def test_missing_variable_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        needs.variable("PDK_ROOT")
