# ARGUMENTS
%w[input topcell report mode].each do |name|
  value = eval("$#{name}")
  raise "rhd_hardening: -rd #{name}=... is missing" if value.nil? || value.to_s.empty?
end
raise "rhd_hardening: mode is cell or row, not #{$mode}" unless %w[cell row].include?($mode)
raise "rhd_hardening: layout #{$input} is missing" unless File.file?($input)

source($input, $topcell)
report("rhd hardening rules, #{$mode} mode, #{$topcell}", File.expand_path($report))

# RULE VALUES
tie_width = 0.30            # RH.GR.a
contact_reach = 11.04 / 2   # RH.GR.d, from a contact centre along its stripe
contact_size = 0.16         # Cnt.a, the kit's one Cont size

# KIT LAYERS
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)
boundary = input(189, 0)

raise "rhd_hardening: #{$topcell} holds no Activ" if activ.is_empty?

# TIES AND DEVICES
pplus = activ & psd
nplus = activ - psd
ntie = ((nplus & nwell) - gatpoly).merged
ptie = ((pplus - nwell) - gatpoly).merged
pmos = pplus & nwell
nmos = nplus - nwell

# EXTENT OF ACTIV
# Taken from Activ alone, because implants and wells reach past the side edges.
extent = polygon_layer
extent.insert(activ.bbox)

# RH.GR.a
narrow = ntie.width(tie_width.um) + ptie.width(tie_width.um)
narrow.output("RH.GR.a", "guard stripe or rail tie Activ narrower than #{tie_width}")

if $mode == "cell"

  # SIDE EDGES OF THE BOUNDARY
  raise "rhd_hardening: #{$topcell} holds no prBoundary" if boundary.is_empty?
  single = boundary.merged.count == 1 && boundary.merged.rectangles.count == 1
  raise "rhd_hardening: prBoundary of #{$topcell} is no single box" unless single
  edges = boundary.bbox
  grid = 0.001
  left = polygon_layer
  left.insert(RBA::DBox.new(edges.left, edges.bottom, edges.left + grid, edges.top))
  right = polygon_layer
  right.insert(RBA::DBox.new(edges.right - grid, edges.bottom, edges.right, edges.top))

  # RH.GR.b
  # A row cell has a rail tie and a stripe of each type, so each side edge must meet two pieces
  # of each. A tie that misses either edge is a marker of its own.
  short = ntie.not_interacting(left) + ntie.not_interacting(right) +
          ptie.not_interacting(left) + ptie.not_interacting(right)
  [left, right].each do |side|
    [ntie, ptie].each do |tie|
      short = short + side if (tie & side).merged.count < 2
    end
  end
  short.output("RH.GR.b", "guard stripe or rail tie that stops short of a side edge")

  # RH.GR.d
  # A contact counts only under Metal1 joined to a rail, that is a merged Metal1 piece reaching both
  # side edges, because a contact under a floating pad ties the stripe to nothing. Each counted
  # contact covers contact_reach of its tie either side of its centre, and tie_width across it. The
  # ties of the template stand far more than tie_width apart, so no contact covers a neighbouring
  # tie. Whatever tie is left uncovered is the marker.
  sideways = contact_reach - contact_size / 2
  rails = metal1.merged.interacting(left).interacting(right)
  uncovered = polygon_layer
  [ntie, ptie].each do |tie|
    strapped = cont.inside(tie).inside(rails)
    uncovered = uncovered + (tie - strapped.sized(sideways.um, tie_width.um))
  end
  uncovered.output("RH.GR.d", "tie Activ more than #{contact_reach} along it from a strapped contact centre")

else

  # RH.GR.c
  outside = pmos.not_inside(ntie.holes) + nmos.not_inside(ptie.holes)
  outside.output("RH.GR.c", "PMOS Activ outside the N+ tie ring, or NMOS Activ outside the P+ tie ring")

end

# RH.CS.b
# The deck knows no net, so the rule is held for every PMOS and NMOS Activ. This is tighter than the
# rule for the drains of the listed pairs, and contains it. No piece of the extent left by the N+
# ties, nor of that left by the P+ ties, may hold both a PMOS and an NMOS Activ.
joint = polygon_layer
[ntie, ptie].each do |tie|
  joint = joint + (extent - tie).interacting(pmos).interacting(nmos)
end
joint.output("RH.CS.b", "PMOS and NMOS Activ not separated by both guard stripes")
