from isecap.kits import Kit

# Rules are in nm. Each one is the larger of the kit's KLayout deck and Magic's full rules.
KIT = Kit(
    name="sky130",
    pdk="sky130A",
    hdl21_package="sky130_hdl21",
    hdl21_um=True,
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    mim="sky130_fd_pr__cap_mim_m3_1",
    hdl21_mim="MIM_M3",
    vdd_min=1.62,
    vdd_nom=1.80,
    vdd_max=1.95,
    span=0.3,
    dbu_nm=1,
    grid_nm=5,
    mim_ff_per_um2=2.0,
    mim_ff_per_um=0.0,
    mim_grow_um=0.15,
    layers={
        "nwell": (64, 20),
        "dnwell": (64, 18),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "licon": (66, 44),
        "npc": (95, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
        "li": (67, 20),
        "li.label": (67, 5),
        "mcon": (67, 44),
        "met1": (68, 20),
        "met1.label": (68, 5),
        "via1": (68, 44),
        "met2": (69, 20),
        "met2.label": (69, 5),
        "via2": (69, 44),
        "met3": (70, 20),
        "met3.label": (70, 5),
        "via3": (70, 44),
        "met4": (71, 20),
        "met4.label": (71, 5),
        "via4": (71, 44),
        "met5": (72, 20),
        "met5.label": (72, 5),
        "capm": (89, 44),
        "boundary": (235, 4),
    },
    interconnect=("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"),
    routing=("met1", "met2", "met3"),
    front_end={
        "diff": "diff",
        "tap": "tap",
        "poly": "poly",
        "contact": "licon",
        "nwell": "nwell",
        "n_implant": "nsdm",
        "p_implant": "psdm",
    },
    mim_layers={"plate": "capm", "via": "via3", "below": "met3", "above": "met4"},
    rules={
        # MiM capacitor
        "capm.width": 1000,
        "capm.space": 840,
        "capm.met3_enclosure": 140,
        "capm.via3_enclosure": 200,
        "capm.via2_space": 140,  # capm.8 for the cut; Magic checks 100 from its contact, which is 40 larger
        "capm.unrelated_met3_space": 1340,
        "capm.bottom_plate_space": 1200,
        "capm.via3_space": 140,
        # vias
        "via2.size": 200,
        "via2.space": 200,
        "via2.met2_enclosure": 85,
        "via2.met3_enclosure": 85,
        "via3.size": 200,
        "via3.space": 200,
        "via3.met3_enclosure": 90,
        "via3.met4_enclosure": 65,
        "via4.size": 800,
        "via4.space": 800,
        "via4.met4_enclosure": 190,
        "via4.met5_enclosure": 310,
        "via1.size": 150,
        "via1.space": 170,
        "via1.met1_enclosure": 85,
        "via1.met2_enclosure": 85,
        # metals
        "met1.width": 140,
        "met1.space": 140,
        "met2.width": 140,
        "met2.space": 140,
        "met2.wide_width": 3000,  # m2.3ab, wider met2 keeps 280 to its neighbours
        "met3.width": 300,
        "met3.space": 300,
        "met3.wide_space": 400,
        "met3.area": 240000,  # met3.6, in nm2
        "met4.width": 300,
        "met4.space": 300,
        "met4.wide_space": 400,
        "met5.width": 1600,
        "met5.space": 1600,
        # devices, taps and their contacts
        "mos.gate_width_min": 420,  # difftap.2
        "mos.length_min": 150,  # poly.1a
        "mos.poly_endcap": 130,  # poly.8
        "mos.licon": 170,  # licon.1
        "mos.licon_space": 170,  # licon.2
        "mos.licon_gate_space": 55,  # licon.11
        "mos.licon_diff_enclosure": 40,  # licon.5a
        "mos.licon_diff_end": 80,  # licon.5c, widened to what li.5 needs
        "mos.licon_poly_enclosure": 50,  # licon.8
        "mos.licon_poly_end": 80,  # licon.8a
        "mos.licon_tap_end": 120,  # licon.7
        "mos.tap_width": 290,  # a contact row with 60 nm to each side
        "mos.poly_licon_diff_space": 235,  # licon.14, and licon.9 + psdm.5a on p+ diffusion
        "mos.poly_licon_psdm_space": 110,  # licon.9
        "mos.npc_enclosure": 100,  # licon.15
        "mos.li_end": 80,  # li.5
        "mos.mcon": 170,  # ct.1
        "mos.mcon_space": 190,  # ct.2
        "mos.mcon_met1_end": 60,  # m1.5
        "mos.via1_met_enclosure": 55,  # via.4a and m2.4
        "mos.implant_enclosure": 125,  # nsd.5a, psd.5b
        "mos.implant_space": 380,  # nsd.2
        "mos.nwell_diff_enclosure": 180,  # difftap.8, difftap.10
        "mos.nwell_ndiff_space": 340,  # difftap.9
        "mos.nwell_ptap_space": 130,  # difftap.11
        "mos.nwell_width": 840,  # nwell.1
        "mos.nwell_space": 1270,  # nwell.2a
        "mos.diff_space": 270,  # difftap.3
        # isolated p-well
        "dnwell.nwell_outside": 400,  # nwell.5a, the n-well ring beyond the deep n-well edge
        "dnwell.nwell_inside": 1030,  # nwell.6, the deep n-well beyond the edge of the n-well hole
    },
)
