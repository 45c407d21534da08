# Clearance of p+ tap to n-well in the drawn core (the kit's rule difftap.11: 0.13 um, outside UHVI)
#
# The kit's full KLayout deck, sky130A.lydrc, holds this rule among its front-end rules, which it leaves off as
# installed. The deck that signoff runs, sky130A_mr.drc, does not hold it, and Magic's rules did not flag it, so
# this deck runs the one rule, written as the full deck writes it, and fails on any marker. It fails too when the
# GDS has no p+ tap or no n-well, since there would then be nothing to judge.
#
# make tap-nwell runs it as below. Give the report an absolute path, since KLayout places a relative one in the
# GDS's folder.
#
#   klayout -b -r layout/tap_nwell.drc -rd input=$PWD/build/layout/rms_sqdiv.gds \
#       -rd report=$PWD/build/layout/tap_nwell.lyrdb

raise "tap_nwell: no GDS at -rd input" unless $input && File.exist?($input)
raise "tap_nwell: give -rd report=LYRDB" unless $report
source($input)
report("p+ tap to n-well, difftap.11", $report)
flat
threads(1)

# the kit's layers: tap 65/44, nwell 64/20, psdm 94/20, uhvi 74/22
tap = polygons(65, 44)
nwell = polygons(64, 20)
psdm = polygons(94, 20)
uhvi = polygons(74, 22)

ptap = tap.not(uhvi).and(psdm)
raise "tap_nwell: the layout has no p+ tap" if ptap.is_empty?
raise "tap_nwell: the layout has no n-well" if nwell.is_empty?

markers = ptap.separation(nwell, 0.13, euclidian)
markers.output("difftap.11", "difftap.11 : min. p+tap spacing to nwell : 0.13um")
puts "tap_nwell: #{ptap.count} p+ tap shapes, #{markers.count} difftap.11 markers"
raise "tap_nwell: #{markers.count} difftap.11 markers, listed in #{$report}" if markers.count > 0
