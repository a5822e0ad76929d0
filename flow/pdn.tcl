# Power grid of the routed block

# Join the rails
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Follow the rows on Metal1 and strap them on Metal4. The platform's TopMetal ring is left out,
# because it needs a core of about 100 um.
define_pdn_grid -name block -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid block -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid block -layer Metal4 -width 0.84 -pitch 10.08 -offset 2.4 -extend_to_boundary
add_pdn_connect -grid block -layers {Metal1 Metal4}
