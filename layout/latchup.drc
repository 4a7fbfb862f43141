# Latch-up spacing of the drawn core, from every part of the active (the kit's layout rules LU.a
# and LU.b): no part of the P+ active in an NWell lies more than 20 um from an N+ tie of that well,
# and no part of the N+ active in the substrate more than 20 um from a P+ substrate tie. Each tie
# grows in 0.5 um steps within its own well or substrate, so a distance is never taken across the
# other. Fails on any marker, and on a layout in which a kind of active is missing.
#
#   klayout -b -r layout/latchup.drc -rd gds=GDS -rd cell=CELL -rd report=LYRDB

source($gds, $cell)
report("latch-up spacing of #{$cell}", File.expand_path($report))
flat

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
substrate = extent.sized(1.um).not(nwell)

p_active = activ.and(psd)
n_active = activ.not(psd.join(nsd_block))
well_ties, p_in_wells = n_active.and(nwell), p_active.and(nwell)
substrate_ties, n_in_substrate = p_active.and(substrate), n_active.and(substrate)

{ "N+ tie in an NWell" => well_ties, "P+ active in an NWell" => p_in_wells,
  "P+ substrate tie" => substrate_ties, "N+ active in the substrate" => n_in_substrate }.each do |name, layer|
  raise "latchup.drc: no #{name} in #{$cell}; the check would have nothing to measure" if layer.is_empty?
end

def reach(ties, region)
  grown = ties
  40.times { grown = grown.sized(0.5.um, octagon_limit).and(region) }
  grown
end

markers = { "LU.a" => p_in_wells.not(reach(well_ties, nwell)),
            "LU.b" => n_in_substrate.not(reach(substrate_ties, substrate)) }
markers["LU.a"].output("LU.a", "Max. space from any part of P+ active in an NWell to an N+ tie of that well is 20 um")
markers["LU.b"].output("LU.b", "Max. space from any part of N+ active in the substrate to a P+ substrate tie is 20 um")
counts = markers.map { |rule, layer| [rule, layer.count] }
counts.each { |rule, count| puts "#{rule}: #{count} marker(s)" }
failed = counts.select { |_, count| count > 0 }
raise "latchup.drc: #{failed.map { |rule, count| "#{rule} #{count}" }.join(', ')}; see #{$report}" unless failed.empty?
puts "latch-up spacing of #{$cell}: no marker"
