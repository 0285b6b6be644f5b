import os

import pytest

from huesteer import InputError, spice


def test_jobs_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("HUESTEER_JOBS", raising=False)
    assert spice.workers() == len(os.sched_getaffinity(0))


def test_jobs_follow_a_narrowed_affinity(monkeypatch):
    monkeypatch.delenv("HUESTEER_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert spice.workers() == 2


@pytest.mark.parametrize("value, expected", [("1", 1), ("3", 3)])
def test_jobs_from_the_environment(monkeypatch, value, expected):
    monkeypatch.setenv("HUESTEER_JOBS", value)
    assert spice.workers() == expected


@pytest.mark.parametrize("value, message", [
    ("0", "under one"), ("-2", "under one"), ("two", "not a whole number"), ("", "not a whole number"),
    ("1.5", "not a whole number"),
])
def test_unusable_jobs_fail(monkeypatch, value, message):
    monkeypatch.setenv("HUESTEER_JOBS", value)
    with pytest.raises(InputError, match=message):
        spice.workers()
