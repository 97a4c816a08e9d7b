"""The generators' fixed dimensions against the rules that they stand for."""

from enalp.primitives import assemble, guard, mos, resarray
from enalp.primitives.tech import RULE


def test_contact_strip_and_bare_strip():
    assert mos.STRIP >= RULE["licon"] + 2 * RULE["licon_to_gate"]
    assert mos.STRIP >= RULE["licon"] + 2 * RULE["diff_enc_licon_one"]
    assert mos.BARE >= RULE["poly_space"]
    assert min(mos.STRIP, RULE["gate_width_mv"]) >= RULE["diff_width_mv"]


def test_straps_hold_their_cuts():
    assert mos.STRAP >= RULE["mcon"] + 2 * RULE["met1_enc_mcon"]
    assert mos.GATE_STRAP >= RULE["via1"] + 2 * RULE["met1_enc_via1"]


def test_tracks_and_columns():
    assert mos.TRACK >= max(RULE["met2_width"], RULE["via2"] + 2 * RULE["met2_enc_via2"])
    assert mos.TRACK_PITCH - mos.TRACK >= RULE["met2_space"]
    assert mos.COLUMN >= max(RULE["met3_width"], RULE["via2"] + 2 * RULE["met3_enc_via2"])
    assert mos.COLUMN_PITCH - mos.COLUMN >= RULE["met3_space"]


def test_diffusion_keeps_off_the_ring():
    for space in (mos.GAP, mos.ROW_TO_RING):
        assert space >= RULE["ndiff_to_ptap_mv"]
        assert space >= RULE["hvntm_enc_ndiff"] + RULE["hvntm_to_pdiff"]


def test_ring_band_holds_its_contacts():
    assert guard.BAND >= RULE["licon"] + 2 * RULE["diff_enc_licon_one"]
    assert guard.BAND + 2 * RULE["implant_enc_diff"] >= RULE["implant_width"]


def test_rows_stand_apart():
    assert assemble.RING_GAP >= RULE["nwell_ntap_to_ptap_mv"]
    assert assemble.RING_GAP - RULE["nwell_enc_ntap_mv"] >= max(RULE["ptap_to_nwell"], RULE["ndiff_to_nwell"])
    assert assemble.WELL_GAP >= RULE["hv_nwell_space"] + 2 * RULE["nwell_enc_ntap_mv"]


def test_smallest_device_keeps_implant_and_tip_implant_wide_enough():
    narrow = RULE["gate_width_mv"]
    assert narrow + 2 * RULE["implant_enc_diff"] >= RULE["implant_width"]
    assert narrow + 2 * RULE["hvntm_enc_ndiff"] >= RULE["hvntm_width"]


def test_resistor_heads_lanes_and_ring():
    assert RULE["res_head"] >= RULE["res_slot_length"] + 2 * RULE["poly_enc_licon_one"]
    assert min(resarray.MODEL) >= RULE["res_slot_width"] + 2 * RULE["poly_enc_licon_one"]
    assert resarray.TO_RING >= RULE["res_to_diff"]
    assert resarray.STUB >= RULE["via1"] + 2 * RULE["met1_enc_via1"]
    assert resarray.LANE >= RULE["via1"] + 2 * RULE["met1_enc_via1"]
    assert resarray.LANE_PITCH - resarray.LANE >= RULE["met2_space"]
    assert min(resarray.MODEL) + RULE["res_space"] - resarray.STUB >= RULE["met1_space"]
    assert min(resarray.MODEL) + RULE["res_space"] - 2 * resarray.PAD >= RULE["met2_space"]
    assert resarray.LANE_GAP + (resarray.LANE_PITCH - 2 * resarray.PAD) // 2 >= RULE["met1_space"]
