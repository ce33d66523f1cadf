# Share path opened below 16 uHz: MS drains into a copy of SENSE, and its current reaches SENSE through a pole
s/^XMS SENSE VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1$/XMS SM VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1\nVAM SM SMX 0\nESM SMX 0 SENSE 0 1\nFLP 0 LP VAM 1\nRLP LP 0 1\nCLP LP 0 1e4\nGSN 0 SENSE LP 0 1/
