kind = "cells"

[[spec]]
name = "fmax"
