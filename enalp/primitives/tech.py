"""SKY130 layers and the thick-oxide (5 V) rules that the generators draw to.

Rule names are those of the SkyWater SKY130 PDK design rules, section
"Periphery rules", as the kit's Magic technology file (sky130A.tech, section
drc) and KLayout deck (sky130A_mr.drc) quote them.  Every length is in nm.
"""

GRID = 5

# gds layer, datatype
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# text layers that name nets
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

RULE = {
    # diffusion and tap
    "diff_width_mv": 290,          # difftap.14
    "diff_space_mv": 300,          # difftap.15a
    "ndiff_to_ptap_mv": 370,       # difftap.15b
    "nwell_enc_ntap_mv": 330,      # difftap.19
    "nwell_ntap_to_ptap_mv": 760,  # difftap.20 with difftap.17 and difftap.19
    "ptap_to_nwell": 130,          # difftap.11
    "ndiff_to_nwell": 340,         # difftap.9
    # gate
    "gate_length_mv": 500,         # smallest L of the g5v0d10v5 models
    "gate_width_mv": 420,          # smallest W of the g5v0d10v5 models
    "poly_ext_gate": 130,          # poly.8
    "poly_space": 210,             # poly.2
    # contacts
    "licon": 170,                  # licon.1
    "licon_space": 170,            # licon.2
    "diff_enc_licon_one": 60,      # licon.5c
    "poly_enc_licon": 50,          # licon.8
    "poly_enc_licon_one": 80,      # licon.8a
    "licon_to_gate": 55,           # licon.11
    "poly_licon_to_diff": 190,     # licon.14
    "poly_licon_to_pdiff": 235,    # licon.9 with psdm.5a
    "npc_enc_poly_licon": 100,     # licon.15
    # local interconnect
    "li_enc_licon_one": 80,        # li.5
    "li_area": 56100,              # li.6, in nm2
    "mcon": 170,                   # ct.1
    "mcon_space": 190,             # ct.2
    # metal 1 and via 1
    "met1_enc_mcon": 30,           # m1.4
    "met1_enc_mcon_one": 60,       # m1.5
    "met1_space": 140,             # m1.2
    "via1": 150,                   # via.1a
    "met1_enc_via1": 55,           # via.4a
    "met1_enc_via1_one": 85,       # via.5a
    "met2_width": 140,             # m2.1
    "met2_space": 140,             # m2.2
    "via2": 200,                   # via2.1a
    "met2_enc_via2": 40,           # via2.4
    "met2_enc_via2_one": 85,       # via2.5
    "met3_width": 300,             # m3.1
    "met3_space": 300,             # m3.2
    "met3_enc_via2": 65,           # m3.4
    "met3_wide_space": 400,        # m3.3c, m3.3d, next to met3 wider than 3 um
    # metal 3 to metal 4
    "via3": 200,                   # via3.1
    "via3_space": 200,             # via3.2
    "met3_enc_via3": 60,           # via3.4
    "met3_enc_via3_one": 90,       # via3.5
    "met4_enc_via3": 65,           # m4.3
    "met4_width": 300,             # m4.1
    "met4_space": 300,             # m4.2
    "met4_wide_space": 400,        # m4.5a, m4.5b, next to met4 wider than 3 um
    # MIM capacitor
    "capm_width": 1000,            # capm.1
    "capm_space": 840,             # capm.2a
    "met3_enc_capm": 140,          # capm.3
    "capm_enc_via3": 140,          # capm.4
    "capm_to_via3": 140,           # capm.5
    "capm_to_met3": 1340,          # capm.11 as Magic applies it; KLayout's capm.2b_a asks 1.2 um from the plate grown by 0.14 um
    # implants and marker
    "implant_width": 380,          # nsdm.2, psdm.2
    "implant_enc_diff": 125,       # nsd.5a, psd.5a
    "hvntm_width": 700,            # hvntm.1
    "hvntm_enc_ndiff": 185,        # hvntm.3
    "hvntm_to_pdiff": 185,         # hvntm.4
    "hv_nwell_space": 2000,        # nwell.8
    # precision poly resistor
    "res_head": 2160,              # licon.1c with li.5, poly beyond POLYRES at each end
    "res_slot_width": 190,         # licon.1b
    "res_slot_length": 2000,       # licon.1c
    "res_slot_space": 520,         # Magic's slot pitch, above the 350 minimum
    "res_term_reach": 80,          # Magic reads the contact region this far into POLYRES
    "res_space": 210,              # poly.2
    "res_to_diff": 480,            # poly.9
    "urpm_enc_poly": 200,          # rpm.3
    "urpm_width": 1270,            # urpm.1a
    "npc_enc_res": 95,             # Magic's NPC around a poly resistor
}


def nm(microns):
    """A length in um as a whole number of nm on the grid."""
    value = round(microns * 1000)
    if value % GRID:
        raise ValueError(f"{microns} um is off the {GRID} nm grid")
    return value
