# -----------------------------------------------------------------------------
# test_magic.py   Magic driver: device GDS and its failures
# -----------------------------------------------------------------------------

import os
import stat

import pytest

from ensemble_loops.flow import device, kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.flow.magic import MagicError, draw_device, gds_has_shapes, tcl_script

PARAMS = {"w": 2.0, "l": 0.5, "nf": 2, "guard": 0, "topc": 1, "botc": 0}


def fake_magic(folder, body):
    """A stand-in 'magic' on PATH that runs the given shell lines."""
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_script_lists_every_key():
    script = tcl_script(kit.NFET_5V, "dev", PARAMS, "dev.gds")
    assert "sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults" in script
    assert "w 2.0 l 0.5 nf 2 guard 0 topc 1 botc 0" in script
    with pytest.raises(MagicError, match="not known: width"):
        tcl_script(kit.NFET_5V, "dev", {"width": 2.0}, "dev.gds")


def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="Magic not found"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")


def test_empty_gds(tmp_path, monkeypatch):
    fake_magic(tmp_path, ": > dev.gds")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MagicError, match="empty GDS"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")


def test_gds_without_shapes(tmp_path, monkeypatch):
    empty = lay.new_layout()
    empty.create_cell("dev")
    empty.write(str(tmp_path / "blank.gds"))
    assert not gds_has_shapes(tmp_path / "blank.gds")
    fake_magic(tmp_path, f"cp {tmp_path / 'blank.gds'} dev.gds")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MagicError, match="without shapes"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")


def test_garbled_gds(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    assert not gds_has_shapes(tmp_path / "bad.gds")


def test_magic_crash(tmp_path, monkeypatch):
    fake_magic(tmp_path, "echo segmentation fault >&2; exit 139")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MagicError, match="segmentation fault"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")


@pytest.mark.magic
def test_generator_error(tmp_path):
    with pytest.raises(MagicError, match="generator error"):
        draw_device("sky130_fd_pr__nfet_nokit", "dev", PARAMS, tmp_path)


@pytest.mark.magic
def test_generator_clamp_is_an_error(tmp_path):
    with pytest.raises(MagicError, match="must be"):
        draw_device(kit.NFET_5V, "dev", dict(PARAMS, w=0.2), tmp_path)


@pytest.mark.magic
def test_device_terminals(tmp_path):
    layout = lay.new_layout()
    nfet = device.generate(layout, 2.0, 0.5, 4, tmp_path)
    assert len(nfet.strips) == 5
    assert len(nfet.sources) == 3 and len(nfet.drains) == 2
    assert len(nfet.gates) == 4
    assert abs((nfet.diff[3] - nfet.diff[1]) - 2.0) < 1e-6
    assert (tmp_path / "devices" / "nfet5_w2_l0p5_nf4.gds").exists()


@pytest.mark.magic
@pytest.mark.parametrize("w, l, fingers", [(1.0, 0.5, 1), (10.0, 2.0, 10), (27.5, 2.0, 12),
                                           (50.0, 13.4, 2), (1.5, 20.0, 2)])
def test_outline_before_drawing(tmp_path, w, l, fingers):
    layout = lay.new_layout()
    nfet = device.generate(layout, w, l, fingers, tmp_path)
    x1, y1, x2, y2 = nfet.bbox
    assert device.outline(w, l, fingers) == pytest.approx((x2 - x1, y2 - y1), abs=1e-6)


@pytest.mark.magic
@pytest.mark.parametrize("w, l, fingers", [(0.5, 8.0, 1), (2.0, 1.0, 2), (10.0, 2.0, 4),
                                           (1.0, 4.0, 3), (0.5, 0.6, 1)])
def test_pfet_outline_before_drawing(tmp_path, w, l, fingers):
    layout = lay.new_layout()
    pfet = device.generate(layout, w, l, fingers, tmp_path, model=kit.PFET_5V)
    x1, y1, x2, y2 = pfet.bbox
    assert device.outline(w, l, fingers, kit.PFET_5V) == pytest.approx((x2 - x1, y2 - y1),
                                                                       abs=1e-6)
    assert len(pfet.sources) == (fingers + 2) // 2
    assert (tmp_path / "devices" / device.variant_name(w, l, fingers, kit.PFET_5V)
            ).name.startswith("pfet5_")


def test_pfet_outline_refuses_a_short_gate():
    with pytest.raises(lay.LayoutError, match="L = 0.55 um"):
        device.outline(0.5, 0.55, 1, kit.PFET_5V)


# The outline changes below 0.47 um (nfet) and 0.48 um (pfet), so both sides
# of that width and the kit's floor of 0.42 um are drawn.
@pytest.mark.magic
@pytest.mark.parametrize("model, w", [(kit.NFET_5V, 0.42), (kit.NFET_5V, 0.46),
                                      (kit.NFET_5V, 0.47), (kit.PFET_5V, 0.42),
                                      (kit.PFET_5V, 0.47), (kit.PFET_5V, 0.48)])
def test_outline_of_narrow_fingers(tmp_path, model, w):
    layout = lay.new_layout()
    for l, fingers in ((1.0, 1), (8.0, 3), (20.0, 2)):
        generated = device.generate(layout, w, l, fingers, tmp_path, model=model)
        x1, y1, x2, y2 = generated.bbox
        assert device.outline(w, l, fingers, model) == pytest.approx((x2 - x1, y2 - y1),
                                                                     abs=1e-6)


def test_narrow_outline_by_hand():
    # pfet: 0.605 um of n-well each side below 0.48 um; nfet: half of 0.47 um - W below it
    assert device.outline(0.47, 1.0, 1, kit.PFET_5V) == pytest.approx((2.79, 1.285))
    assert device.outline(0.48, 1.0, 1, kit.PFET_5V) == pytest.approx((1.95, 1.295))
    assert device.outline(0.42, 1.0, 1) == pytest.approx((1.95, 1.09))
    assert device.outline(0.47, 1.0, 1) == pytest.approx((1.95, 1.115))


def test_unknown_device_model_fails():
    with pytest.raises(lay.LayoutError, match="nokit_pfet"):
        device.outline(1.0, 1.0, 1, "nokit_pfet")


def test_missing_startup_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MagicError, match="start-up file not found"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path)


@pytest.mark.magic
def test_wrong_technology_is_an_error(tmp_path, monkeypatch):
    startup = tmp_path / "blank.magicrc"
    startup.write_text("# loads no technology\n")
    monkeypatch.setattr(kit, "magicrc", lambda: startup)
    with pytest.raises(MagicError, match="technology"):
        draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")


@pytest.mark.magic
def test_runs_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))
    gds = draw_device(kit.NFET_5V, "dev", PARAMS, tmp_path / "run")
    assert gds_has_shapes(gds)
