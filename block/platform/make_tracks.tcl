# Every horizontal pitch divides the 5.04 um row, and the offsets put the same tracks
# in each row whether it is flipped or not. Vertical tracks follow the 0.48 um site.
# The core origin must sit on all three grids (multiples of 0.48, 0.36 and 0.42).
#
# Metal1 takes 0.36 rather than the tech LEF's 0.42 because the detailed router puts
# pin access vias on Metal1 tracks only. The Via1 pad fits on rhd_inv_1's A at 2.34 um
# from the cell's bottom edge (2.70 when flipped), which 0.42 cannot give in both flips.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.18 -y_pitch 0.36
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
