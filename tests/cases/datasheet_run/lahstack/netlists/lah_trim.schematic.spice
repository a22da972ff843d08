* lah_trim
