import math
from pathlib import Path

import numpy as np
import pytest

from begif import measure
from begif.ngspice import Session, SimulationError, check_log, read_wrdata, run

CASES = Path(__file__).parent / "cases"
GOOD = (" frequency       v(out)          v(out)          v(in)          \n"
        " 1.00000000e+05  9.90099003e-01 -9.90099357e-02  1.00000000e+00 \n"
        " 1.58489319e+05  9.75496615e-01 -1.54605850e-01  1.00000000e+00 \n")


def test_ideal_deck(tmp_path):
    deck = (CASES / "ideal_rc.sp").read_text()
    tables = run(deck, tmp_path / "ideal", ["ac.txt", "tran.txt"])

    ac = tables["ac.txt"]
    assert list(ac) == ["frequency", "v(out)", "v(in)"]
    assert np.iscomplexobj(ac["v(out)"])
    expected = 1 / (1 + 1j * ac["frequency"] / 1e6)
    assert ac["v(out)"] == pytest.approx(expected, rel=1e-5)
    assert ac["v(in)"] == pytest.approx(np.ones(len(expected)))

    tran = tables["tran.txt"]
    assert list(tran) == ["time", "v(out)", "v(in)"]
    assert not np.iscomplexobj(tran["v(out)"])
    assert tran.scale[-1] == pytest.approx(3e-6)
    amplitude, = measure.tone_amplitudes(tran["time"], tran["v(out)"], [1e6], 2e-6, 3e-6)
    assert amplitude == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_real_and_complex_columns(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" frequency       lg              lg              m              \n"
                    " 1.00000000e+05 -9.90099003e-01  9.90099357e-02  9.95037187e-01 \n")
    table = read_wrdata(path)
    assert table["lg"] == pytest.approx([-0.990099003 + 0.0990099357j])
    assert table["m"] == pytest.approx([0.995037187])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD.splitlines(keepends=True)[0],
    GOOD[:-30],
    GOOD + " 2.51188643e+05  9.40649017e-01\n",
    GOOD + " 2.51188643e+05  9.40649017e-01 -2.36280435e-01  1.0  5.0\n",
    GOOD + " 2.51188643e+05  nan -2.36280435e-01  1.00000000e+00 \n",
    " 1.0 2.0\n 3.0 4.0\n",
])
def test_bad_file_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_raises():
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(CASES / "garbled.txt")


@pytest.mark.parametrize("line", [
    "Error: measure  bad  find(AT) : out of interval",
    " meas tran bad find v(out) at=5u failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "run simulation(s) aborted",
    "Error: no such vector nothere",
    "ERROR: fatal error in ngspice, exit(1)",
    "stderr error: unknown subckt: xdut",
])
def test_log_failures_raise(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: ideal\n{line}\nNo. of Data Rows : 11\n")


def test_clean_log_passes():
    check_log("Note: No compatibility mode selected!\n\nCircuit: ideal\n"
              "No. of Data Rows : 11\nvmax = 7.56e-01 at= 3.6e-07\n")


def test_deck_without_one_thread_raises(tmp_path):
    deck = (CASES / "ideal_rc.sp").read_text().replace("set num_threads=1\n", "")
    with pytest.raises(ValueError, match="num_threads"):
        run(deck, tmp_path / "threads", ["ac.txt"])
    assert not (tmp_path / "threads").exists()


def test_slots_are_exclusive(tmp_path):
    import threading

    from begif.ngspice import slot

    held, most, lock = [], [0], threading.Lock()

    def work():
        with slot(2, tmp_path) as index:
            with lock:
                held.append(index)
                most[0] = max(most[0], len(held))
            threading.Event().wait(0.05)
            with lock:
                held.remove(index)

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] <= 2 and not held


def test_slot_count_must_be_positive(tmp_path):
    from begif.ngspice import slot

    with pytest.raises(ValueError, match="at least 1"):
        with slot(0, tmp_path):
            pass


# sessions

def test_session_runs_steps_on_one_load(tmp_path):
    circuit = (CASES / "session_rc.sp").read_text()
    with Session(circuit, tmp_path / "session") as session:
        session.run(["set wr_singlescale", "set wr_vecnames", "save v(out)"])
        first = session.run(["ac lin 3 1meg 3meg", "wrdata first.txt v(out)"], ["first.txt"])
        second = session.run(["alter r1 2k", "ac lin 3 1meg 3meg", "wrdata second.txt v(out)"],
                             ["second.txt"])
        step = session.run(["alter @vin[pwl] = [ 0 0 1u 0 1.001u 1 ]", "tran 10n 3u 0 10n",
                            "wrdata step.txt v(out)"], ["step.txt"])
    frequency = first["first.txt"]["frequency"]
    assert first["first.txt"]["v(out)"] == pytest.approx(1 / (1 + 1j * frequency / 1e6), rel=1e-4)
    assert second["second.txt"]["v(out)"] == pytest.approx(1 / (1 + 2j * frequency / 1e6),
                                                           rel=1e-4)
    table = step["step.txt"]
    assert table["v(out)"][table["time"] < 1e-6] == pytest.approx(0, abs=1e-9)
    assert table["v(out)"][-1] == pytest.approx(1 - math.exp(-1.9995e-6 / 318.31e-9), abs=1e-3)

    deck = (tmp_path / "session" / "deck.sp").read_text().splitlines()
    assert deck[0] == "ideal rc low-pass for the session runner"
    control = deck[deck.index(".control") + 1:deck.index(".endc")]
    assert control[0] == "set num_threads=1"
    assert "alter r1 2k" in control and not [line for line in control if "source" in line]
    assert deck[-1] == ".end"


def test_session_step_failure_raises(tmp_path):
    circuit = (CASES / "session_rc.sp").read_text()
    with Session(circuit, tmp_path / "session") as session:
        with pytest.raises(SimulationError, match="step 2"):
            session.run(["alter r9 2k"])
        with pytest.raises(SimulationError):
            session.run(["nosuchcommand"])
        with pytest.raises(ValueError, match="no such file"):
            session.run(["echo nothing written"], ["absent.txt"])


def test_session_that_quits_raises(tmp_path):
    circuit = (CASES / "session_rc.sp").read_text()
    with Session(circuit, tmp_path / "session") as session:
        with pytest.raises(SimulationError, match="exited"):
            session.run(["quit"])


def test_session_refuses_a_control_block(tmp_path):
    circuit = (CASES / "ideal_rc.sp").read_text()
    with pytest.raises(ValueError, match="control"):
        Session(circuit, tmp_path / "session")
