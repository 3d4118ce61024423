Design failures
===============

Each failure met while designing the macro, with its cause and the fix. Attempts at a row that stays unmet are
recorded here too, one entry each.
