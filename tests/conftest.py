"""CI's tests (tests/; the long forms are tests_long/, `make test-long`). A missing tool or kit
is an error, never a skip: the session stops at once with one line per missing piece."""
import pytest

from shuntpeak import pdk


def pytest_sessionstart(session):
    missing = pdk.missing_tools()
    if missing:
        pytest.exit("; ".join(missing), returncode=2)
