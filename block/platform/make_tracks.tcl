# Routing tracks: met1 and met2 from the row template (SLEWLAB_*), the rest from the tech LEF.
make_tracks li1
make_tracks met1 -x_offset $::env(SLEWLAB_TRACK_OFFSET) -x_pitch $::env(SLEWLAB_TRACK_PITCH) \
  -y_offset $::env(SLEWLAB_TRACK_OFFSET) -y_pitch $::env(SLEWLAB_TRACK_PITCH)
make_tracks met2 -x_offset [expr {$::env(SLEWLAB_SITE_W) / 2.0}] -x_pitch $::env(SLEWLAB_SITE_W) \
  -y_offset [expr {$::env(SLEWLAB_SITE_W) / 2.0}] -y_pitch $::env(SLEWLAB_SITE_W)
make_tracks met3
make_tracks met4
make_tracks met5
