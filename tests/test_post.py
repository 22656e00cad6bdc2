# =============================================================================
# test_post.py    bench post-processing on missing and garbled runs
# =============================================================================
import numpy as np
import pytest

from steerswitch import MeasurementError, deck, post


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_run_fails(tmp_path, bench):
    assert post.main([bench, str(tmp_path)]) == 1


def test_unknown_bench_fails(tmp_path):
    assert post.main(["nobench", str(tmp_path)]) == 2


def test_garbled_data_fails(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\nvant ant 0 dc 0 ac 1 portnum 1 z0 50\nvtx tx 0 dc 0 ac 1 portnum 2 z0 50\n"
        "vrx rx 0 dc 0 ac 1 portnum 3 z0 50\n")
    (tmp_path / "sp_tx.txt").write_text("garbage\n" * 4)
    assert post.main(["sparams", str(tmp_path)]) == 1


def test_deck_parameters_and_vectors():
    text = (".param t_edge=20n segment=0.5u\n.param start={1u+2u}\n"
            "wrdata comp_{$power}.txt v(pa) v(ant)\n")
    assert deck.parameter(text, "t_edge") == pytest.approx(20e-9)
    assert deck.parameter(text, "segment") == pytest.approx(0.5e-6)
    with pytest.raises(MeasurementError):
        deck.parameter(text, "start")
    assert deck.saved_vectors(text, "comp_18.txt") == ["v(pa)", "v(ant)"]
    with pytest.raises(MeasurementError):
        deck.saved_vectors(text, "other.txt")


def test_ports_follow_portnum():
    text = "vrx rx 0 dc 0 portnum 3\nvant ant 0 dc 0 portnum 1\nvtx tx 0 dc 0 portnum 2\n"
    assert deck.port_names(text) == ["ANT", "TX", "RX"]


def _ports(ant, tx, rx):
    time = np.linspace(0, 2e-6, 2001)
    ripple = 1e-3 * np.sin(2 * np.pi * 5e6 * time)
    return {"v(ant)": (time, ant + ripple), "v(tx)": (time, tx + 0 * time), "v(rx)": (time, rx + ripple)}


def test_port_dc_known_answer():
    port, level = post.port_dc(_ports(0.2e-3, -0.7e-3, 0.1e-3), 1e-6, 2e-6)
    assert port == "tx"
    assert level == pytest.approx(-0.7e-3, abs=1e-9)


def test_port_dc_garbled_fails():
    vectors = _ports(0.0, 0.0, 0.0)
    vectors["v(rx)"][1][1500] = np.nan
    with pytest.raises(MeasurementError):
        post.port_dc(vectors, 1e-6, 2e-6)
    del vectors["v(ant)"]
    with pytest.raises(MeasurementError):
        post.port_dc(vectors, 1e-6, 2e-6)
