# CTS stops on a dont_touch instance (ODB-0370).
unset_dont_touch [get_cells *]
