include = "signoff/strake.limits.toml"

[[spec]]
name = "pfd_small_offset"
figure = "pfd_transfer.diff_ps_p20"
min = 15
max = 25
unit = "ps"
about = "change of up minus down width from no offset to fb 20 ps late"

[[spec]]
name = "pfd_up_skew"
figure = "pfd_transfer.up_skew_ps_0"
max = 5
unit = "ps"
about = "crossing skew of up against upb in lock"

[[spec]]
name = "pfd_down_skew"
figure = "pfd_transfer.dn_skew_ps_0"
max = 5
unit = "ps"
about = "crossing skew of dn against dnb in lock"

[[spec]]
name = "divider_at_speed"
figure = "divider_speed.divides_ok"
min = 1
about = "prescaler and counter divide by 16, 18 and 20"
