# jetsam_tapcap as end cap of every row and as tap between them

# jetsam_pufdff_1 and jetsam_dff_1 have no well ties of their own. tapcell staggers the taps of
# neighbouring rows, which share the well under the rail between them, so an inner row gets a tap
# every 40 um and each rail one every 20 um. check_taps.py holds every point of our tapless cells
# within 20 um of a tap in its row or a row beside it, and the routed DRC runs the kit's LU.a and
# LU.b.
set tap_distance 20

tapcell \
  -distance $tap_distance \
  -tapcell_master jetsam_tapcap \
  -endcap_master jetsam_tapcap \
  -tap_prefix TAP_ \
  -endcap_prefix ENDCAP_
