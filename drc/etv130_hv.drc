# etv130_hv: the thick-oxide rules that the kit's KLayout decks miss or check with the wrong value.
# Each output is named after the rule (SkyWater periphery rules); values come from rules/sky130.tsv
# through -rd, so no rule value is written here.
# Run: klayout -b -r etv130_hv.drc -rd input=X.gds -rd report=X.lyrdb [-rd top_cell=NAME]
#      -rd hvntm_enc=N -rd hvntm_p_space=N -rd hv_nwell_n_space=N -rd hv_nwell_p_space=N
#      -rd hv_gate_l=N -rd hv_lv_nwell_space=N -rd hv_nwell_space=N -rd tap_area=N (nm^2) -rd licon_size=N
#      -rd diff_licon_enc_dir=N -rd polylicon_pdiff_space=N   (nm, from the rule table: etv/kdrc.py passes them)

source($input, $top_cell)
report("etv130_hv own rules", $report)
deep

def rule_nm(name)
  v = eval("$#{name}")
  raise "etv130_hv.drc: -rd #{name}=<nm> is required" unless v
  v.to_i * 0.001
end

def rule_nm2(name)
  v = eval("$#{name}")
  raise "etv130_hv.drc: -rd #{name}=<nm^2> is required" unless v
  v.to_i * 0.000001
end

diff  = input(65, 20)
tap   = input(65, 44)
poly  = input(66, 20)
nwell = input(64, 20)
nsdm  = input(93, 44)
psdm  = input(94, 20)
hvi   = input(75, 20)
hvntm = input(125, 20)
licon = input(66, 44)

hv_nwell = nwell.interacting(hvi)
lv_nwell = nwell.not_interacting(hvi)
hv_ndiff = diff.and(nsdm).and(hvi).not(nwell)
hv_ptap  = tap.and(psdm).and(hvi).not(nwell)
pdifftap = diff.or(tap).and(psdm)
gate     = diff.and(poly).and(hvi)

# hvntm.3: hvntm must enclose every HV n+ diffusion by hvntm_enc
hv_ndiff.not(hvntm).output("hvntm.3", "hvntm.3 : HV n+ diff outside hvntm")
hvntm.enclosing(hv_ndiff, rule_nm("hvntm_enc"), euclidian).output("hvntm.3", "hvntm.3 : min. hvntm enclosure of HV n+ diff")

# hvntm.5 / hvntm.6a: hvntm keeps clear of p+ diffusion and p+ tap
hvntm.and(pdifftap).output("hvntm.5", "hvntm.5 : hvntm over p+ diff/tap")
hvntm.separation(pdifftap, rule_nm("hvntm_p_space"), euclidian).output("hvntm.5", "hvntm.5 : min. hvntm spacing to p+ diff/tap")

# hvdifftap.18 / .20: HV nwell to HV n+ diffusion and to HV p+ tap
hv_nwell.separation(hv_ndiff, rule_nm("hv_nwell_n_space"), euclidian).output("hvdifftap.18", "hvdifftap.18 : min. HV nwell spacing to HV n+ diff")
hv_nwell.separation(hv_ptap, rule_nm("hv_nwell_p_space"), euclidian).output("hvdifftap.20", "hvdifftap.20 : min. HV nwell spacing to HV p+ tap")

# hvpoly.13: HV gate length, between the two source/drain edges of each gate
diff.not(poly).edges.and(gate.edges).space(rule_nm("hv_gate_l"), projection).output("hvpoly.13", "hvpoly.13 : min. HV gate length")

# hvnwell.8: HV nwell to LV nwell, and HV nwell to HV nwell (nets are not known here, so every
# pair counts as a pair on different nets, as in Magic's nwell.8)
hv_nwell.separation(lv_nwell, rule_nm("hv_lv_nwell_space"), euclidian).output("hvnwell.8", "hvnwell.8 : min. HV nwell spacing to LV nwell")
hv_nwell.space(rule_nm("hv_nwell_space"), euclidian).output("hvnwell.8", "hvnwell.8 : min. HV nwell spacing to HV nwell")

# psd.10b / nsd.10b: minimum tap area (Magic checks it; no kit KLayout deck does)
tap.and(psdm).with_area(0, rule_nm2("tap_area")).output("psd.10b", "psd.10b : min. p+ tap area")
tap.and(nsdm).with_area(0, rule_nm2("tap_area")).output("nsd.10b", "nsd.10b : min. n+ tap area")

# licon.5c: diffusion around a diffusion contact, on both sides of one direction (x or y)
# (a contact is good when two opposite edges each have the enclosure; the kit's decks do not code this)
diff_licon = licon.and(diff)
short_edges = diff.enclosing(diff_licon, rule_nm("diff_licon_enc_dir"), projection).second_edges
good_pairs = (diff_licon.edges - short_edges).width(rule_nm("licon_size") + 1.dbu, projection).polygons
diff_licon.not_interacting(good_pairs).output("licon.5c", "licon.5c : min. diff enclosure of licon in one direction")

# licon.9: poly contact to p+ diffusion (licon.9 + psdm.5a; kit lydrc: "licon.9 not coded")
licon.and(poly).separation(diff.and(psdm), rule_nm("polylicon_pdiff_space"), euclidian).output("licon.9", "licon.9 : min. poly licon spacing to p+ diff")
