# row width limit for cap_rows.cdl: narrow enough that the two cap arrays go in two rows
width_limits: [15000]
