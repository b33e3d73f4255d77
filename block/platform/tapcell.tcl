# The row cells tie their own wells, so rhd_tap closes each row at both ends and no
# tap goes inside a row. place_endcaps -endcap rhd_tap stops with TAP-0020.
cut_rows
place_endcaps -left_edge rhd_tap -right_edge rhd_tap
