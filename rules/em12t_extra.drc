# INPUTS
raise "em12t_extra.drc: set -rd input=GDS" unless $input
raise "em12t_extra.drc: set -rd report=LYRDB" unless $report
raise "em12t_extra.drc: no such file #{$input}" unless File.file?($input)

# An empty top name would select no cell, so treat it as not given.
top = ($top && !$top.empty?) ? $top : nil
source($input, top)
report("em12t extra rules", $report)
flat

# LAYERS
diff = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)
psdm = input(94, 20)

# POLY LICONS
poly_licon = licon.overlapping(poly).not_overlapping(diff + tap)

# LICON.9
poly_licon.separation(psdm, 0.11, euclidian).output("licon.9", "licon.9 : min. poly licon spacing to psdm : 0.11um")
poly_licon.and(psdm).output("licon.9_overlap", "licon.9 : poly licon must not overlap psdm")

# A spacing check against an empty layer passes trivially, so flag every poly licon when the layout has no psdm at all.
if psdm.is_empty?
  poly_licon.output("licon.9_no_psdm", "licon.9 : poly licons but no psdm (94/20) in the layout, the rule cannot be checked")
end
