# ==============================================================================
# tracks.tcl  Routing tracks of the muster row template
# ==============================================================================

# Metal1 and the odd layers on the 0.42 um row tracks, Metal2 and Metal4 on the
# site centres, so each Metal1 pin strip lies under two Metal2 tracks.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
