# Written by tests/cases/method/write_reference_sweep.py with the loop predictor of commit c7cbf7b.
# VOUT of tests/cases/method/provisional_widlar_peaking.toml at tt and 3.3 V, in V, at each temperature of the sweep.
# The design file given to that commit was a copy in the design format that the commit reads.
design = "tests/cases/method/provisional_widlar_peaking.toml"
corner = "tt"
commit = "c7cbf7b"
vdd = 3.3
temperatures_c = [-40.0, -37.5, -35.0, -32.5, -30.0, -27.5, -25.0, -22.5, -20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0, -2.5, 0.0, 2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0, 22.5, 25.0, 27.5, 30.0, 32.5, 35.0, 37.5, 40.0, 42.5, 45.0, 47.5, 50.0, 52.5, 55.0, 57.5, 60.0, 62.5, 65.0, 67.5, 70.0, 72.5, 75.0, 77.5, 80.0, 82.5, 85.0, 87.5, 90.0, 92.5, 95.0, 97.5, 100.0, 102.5, 105.0, 107.5, 110.0, 112.5, 115.0, 117.5, 120.0, 122.5, 125.0]
vout = [0.5962033493861583, 0.5971257077180613, 0.5980545728545335, 0.5989896624595579, 0.599931233882315, 0.600879415206009, 0.6018343472623345, 0.602796151815075, 0.6037650422660213, 0.6047412911777804, 0.6057249196763751, 0.6067159696245893, 0.6077147222934783, 0.6087214259464166, 0.6097362293761063, 0.6107593819328616, 0.6117909938529699, 0.6128311098245957, 0.613879965886148, 0.614937954225768, 0.6160050635391374, 0.617081233314387, 0.6181667828736448, 0.6192620662493806, 0.6203670907779641, 0.62148194540553, 0.6226067675124948, 0.6237416567166121, 0.6248869111462433, 0.626043038813103, 0.6272097050286387, 0.6283864960682056, 0.6295739449969691, 0.6307727819014158, 0.6319826396536143, 0.633203062847742, 0.6344344687268204, 0.6356773042507299, 0.6369313195755715, 0.6381964974282553, 0.6394728285620722, 0.6407601422385616, 0.642058885531731, 0.6433696157983042, 0.6446915860000686, 0.6460243662322414, 0.6473684749274886, 0.6487242432017958, 0.6500910558106359, 0.6514684214821735, 0.6528568248456741, 0.6542562917302921, 0.6556665140243807, 0.6570876343421624, 0.6585198300030785, 0.6599634849381947, 0.6614176177999053, 0.6628808932621553, 0.6643544414312352, 0.6658388095892482, 0.6673334469146927, 0.6688377898118135, 0.6703536701198103, 0.6718893193200244, 0.673440860883417, 0.6749959029737277, 0.6765518148672031]
vout27 = 0.6235138690145504
