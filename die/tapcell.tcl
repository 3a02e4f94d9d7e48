# ==============================================================================
# tapcell.tcl  TAP placement at the latch-up pitch
# ==============================================================================

# The command spaces taps at twice its distance and starts each row at that
# distance, so 19.2 um gives the 38.4 um in-row pitch of the row template.
cut_rows
tapcell -distance 19.2 -tapcell_master TAP
