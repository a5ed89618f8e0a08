import os
import stat
import threading

import pytest

from writepath import spice
from writepath.bench import Deck, Environment

FAKE = """#!/usr/bin/env python3
import sys, time
deck = open(sys.argv[-1]).read()
seconds = float(deck.split("burn=")[1].split()[0])
if "hang" in deck:
    time.sleep(60)
end = time.process_time() + seconds
while time.process_time() < end:
    pass
print("DONE")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def deck(folder, name, text):
    (folder / name).mkdir()
    env = Environment("tt", 0.7, folder / "h.spice", folder / "n.spice", folder / name)
    return Deck(env, name, text)


def test_each_deck_counts_its_own_process(fake_ngspice):
    long = deck(fake_ngspice, "long", "* burn=0.8\n")
    short = deck(fake_ngspice, "short", "* burn=0.2\n")
    threads = [threading.Thread(target=d.run) for d in (long, short)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert 0.7 < long.cpu_seconds < 1.2
    assert 0.15 < short.cpu_seconds < 0.45


def test_hung_run_fails(fake_ngspice):
    hung = deck(fake_ngspice, "hung", "* burn=0.1 hang\n")
    with pytest.raises(spice.SimulationError, match="killed"):
        hung.run(timeout=1)


def test_run_without_done_fails(fake_ngspice, monkeypatch):
    silent = deck(fake_ngspice, "silent", "* burn=0.0\n")
    program = fake_ngspice / "bin" / "ngspice"
    program.write_text(FAKE.replace('print("DONE")', 'print("stopped")'))
    with pytest.raises(spice.SimulationError, match="did not reach its end"):
        silent.run()
