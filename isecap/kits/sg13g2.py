from isecap.kits import Kit

# Rules are in nm, from the kit's rule tables of the SG13G2 Layout Rules, the values the
# KLayout deck checks. A metal's space is its wide-line value (Mn.e), which holds for every
# line up to 10 um wide, and its wide space is the one past 10 um (Mn.f).
KIT = Kit(
    name="sg13g2",
    pdk="ihp-sg13g2",
    hdl21_package="ihp_hdl21",
    hdl21_um=False,
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    mim="cap_cmim",
    hdl21_mim="cap_cmim",
    vdd_min=1.08,
    vdd_nom=1.20,
    vdd_max=1.32,
    span=0.2,
    dbu_nm=1,
    grid_nm=5,
    mim_ff_per_um2=1.5,
    mim_ff_per_um=0.04,
    mim_grow_um=0.0,
    layers={
        "activ": (1, 0),
        "gatpoly": (5, 0),
        "cont": (6, 0),
        "nsd": (7, 0),
        "nsd.block": (7, 21),
        "metal1": (8, 0),
        "metal1.label": (8, 25),
        "psd": (14, 0),
        "via1": (19, 0),
        "metal2": (10, 0),
        "metal2.label": (10, 25),
        "via2": (29, 0),
        "metal3": (30, 0),
        "metal3.label": (30, 25),
        "nwell": (31, 0),
        "nbulay": (32, 0),
        "mim": (36, 0),
        "via3": (49, 0),
        "metal4": (50, 0),
        "metal4.label": (50, 25),
        "via4": (66, 0),
        "metal5": (67, 0),
        "metal5.label": (67, 25),
        "topvia1": (125, 0),
        "topmetal1": (126, 0),
        "topmetal1.label": (126, 25),
        "vmim": (129, 0),
        "topvia2": (133, 0),
        "topmetal2": (134, 0),
        "topmetal2.label": (134, 25),
    },
    interconnect=(
        "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
        "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2",
    ),
    routing=("metal1", "metal2", "metal3"),
    front_end={
        "diff": "activ",
        "tap": "activ",
        "poly": "gatpoly",
        "contact": "cont",
        "nwell": "nwell",
        "p_implant": "psd",
    },
    mim_layers={"plate": "mim", "via": "vmim", "below": "metal5", "above": "topmetal1"},
    lvs_deck="libs.tech/klayout/tech/lvs/run_lvs.py",
    lvs_devices={"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "isolbox": "D"},
    rules={
        # devices, taps and wells
        "mos.gate_width_min": 150,  # Act.a, the PCell's smallest w
        "mos.length_min": 130,  # Gat.a1, Gat.a2
        "cont.size": 160,  # Cnt.a
        "cont.space": 180,  # Cnt.b
        "cont.activ_enclosure": 70,  # Cnt.c
        "cont.gatpoly_enclosure": 70,  # Cnt.d
        "activ.space": 210,  # Act.b
        "psd.activ_enclosure": 30,  # pSD.c1
        "psd.space": 310,  # pSD.b
        "nwell.space": 620,  # NW.b, same net
        "nwell.space_other_net": 1800,  # NW.b1
        "nwell.ntap_enclosure": 240,  # NW.e
        "nwell.ptap_space": 240,  # NW.f
        "nbulay.isolated_activ_enclosure": 1240,  # nmosi.b
        # MiM capacitor
        "mim.width": 1140,  # MIM.a
        "mim.space": 600,  # MIM.b
        "mim.metal5_enclosure": 600,  # MIM.c
        "mim.vmim_enclosure": 360,  # MIM.d
        "mim.topmetal1_space": 600,  # MIM.e
        "mim.area_max_um2": 5625,  # MIM.g
        "vmim.size": 420,  # TV1.a, as the cmim PCell draws it
        "vmim.space": 840,  # the cmim PCell's pitch less one cut
        # vias
        **{f"via{n}.size": 190 for n in range(1, 5)},  # V1.a, Vn.a
        **{f"via{n}.space": 220 for n in range(1, 5)},  # V1.b, Vn.b
        # V1.c1 and Vn.c1 ask 50 on two opposite sides; we keep it on all four
        **{f"via{n}.metal{n}_enclosure": 50 for n in range(1, 5)},
        **{f"via{n}.metal{n + 1}_enclosure": 50 for n in range(1, 5)},
        "topvia1.size": 420,  # TV1.a
        "topvia1.space": 420,  # TV1.b
        "topvia1.metal5_enclosure": 100,  # TV1.c
        "topvia1.topmetal1_enclosure": 420,  # TV1.d
        "topvia2.size": 900,  # TV2.a
        "topvia2.space": 1060,  # TV2.b
        "topvia2.topmetal1_enclosure": 500,  # TV2.c
        "topvia2.topmetal2_enclosure": 500,  # TV2.d
        # metals
        "metal1.width": 160,  # M1.a
        "metal1.space": 220,  # M1.e
        **{f"metal{n}.width": 200 for n in range(2, 6)},  # Mn.a
        **{f"metal{n}.space": 240 for n in range(2, 6)},  # Mn.e
        "metal1.space_width": 300,  # M1.e holds beside lines wider than this
        **{f"metal{n}.space_width": 390 for n in range(2, 6)},  # Mn.e
        **{f"metal{n}.space_run": 1000 for n in range(1, 6)},  # M1.e, Mn.e, parallel run above this
        **{f"metal{n}.wide_space": 600 for n in range(1, 6)},  # M1.f, Mn.f
        **{f"metal{n}.wide_width": 10000 for n in range(1, 6)},
        **{f"metal{n}.wide_run": 10000 for n in range(1, 6)},
        **{f"metal{n}.area": 144000 for n in range(2, 6)},  # Mn.d, in nm2
        "topmetal1.width": 1640,  # TM1.a
        "topmetal1.space": 1640,  # TM1.b
        "topmetal2.width": 2000,  # TM2.a
        "topmetal2.space": 2000,  # TM2.b
        "topmetal2.wide_space": 5000,  # TM2.bR
        "topmetal2.wide_width": 5000,
        "topmetal2.wide_run": 50000,
        # latch-up
        "latchup.tie_distance": 20000,  # LU.b, N+ active outside an n-well to a substrate tie
    },
)
