# A parameter file that is a list, not a mapping.
- cell
- iftrip_amp
