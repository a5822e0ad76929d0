# Tap and end cells

# Place tapline_tap_1 in every row and at both row ends
tapcell \
  -distance $::env(TAP_DISTANCE) \
  -tapcell_master tapline_tap_1 \
  -endcap_master tapline_tap_1
