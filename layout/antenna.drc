# The kit's antenna rules (SG13G2 Open Source Layout Rules, section 7.1 Antenna Rules) on a drawn
# block, which the kit's main deck leaves out. The kit's deck is loaded unchanged and reads its rule
# values from the kit's own tables; it reads $input and $topcell and writes every marker to $report.
$topcell ||= $top_cell
$threads ||= 1
$run_mode ||= "deep"
kit = File.join(ENV["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "antenna.drc")
# the deck holds non-ASCII bytes, which a shell with no UTF-8 locale cannot read as text
instance_eval(File.read(kit, encoding: "UTF-8"), kit)
