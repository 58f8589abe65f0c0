# Size sets that the sizing study may choose, as overrides in um of the start sizes.

[[set]]
name = "longpg"
sizes = "pg.w=0.6,pg.l=0.19,pd.w=0.42,pd.l=0.18"

[[set]]
name = "widepg"
sizes = "pg.w=2.0,pg.l=0.18,pd.w=0.42,pd.l=0.18"

[[set]]
name = "widepd"
sizes = "pg.w=0.42,pg.l=0.2,pd.w=1.0,pd.l=0.18"

[[set]]
name = "longpd"
sizes = "pg.w=1.0,pg.l=0.25,pd.w=0.42,pd.l=0.5"

[[set]]
name = "least"
sizes = "pg.w=0.42,pg.l=0.15,pd.w=0.42,pd.l=0.15,pr.w=0.42,pr.l=0.15"

[[set]]
name = "widepr"
sizes = "pg.w=1.5,pg.l=0.17,pd.w=0.6,pd.l=0.2,pr.w=1.0,pr.l=0.15"

[[set]]
name = "sw8"
sizes = "pg.w=0.6,pg.l=0.19,pd.w=0.42,pd.l=0.18,sw.w=8,dio.w=8"

[[set]]
name = "sw12"
sizes = "pg.w=0.6,pg.l=0.19,pd.w=0.42,pd.l=0.18,sw.w=12,dio.w=36"

[[set]]
name = "mixed"
sizes = "pg.w=0.8,pg.l=0.2,pd.w=0.5,pd.l=0.25,pr.w=0.55,pr.l=0.15"

# corners of the study's range beyond the sets above

[[set]]
name = "longest"
sizes = "pg.w=0.42,pg.l=0.25,pd.w=1.5,pd.l=0.5,pr.w=1.0,pr.l=0.15"

[[set]]
name = "widest"
sizes = "pg.w=2.0,pg.l=0.17,pd.w=1.5,pd.l=0.15,pr.w=1.0,pr.l=0.15,sw.w=8,dio.w=8"

[[set]]
name = "shortpg"
sizes = "pg.w=0.42,pg.l=0.17,pd.w=0.42,pd.l=0.5,pr.w=0.42,pr.l=0.15"

# the chosen sizes (sizes.CHOSEN_5TA)

[[set]]
name = "chosen"
sizes = "pg.w=1.0,pg.l=0.18,pd.w=1.0,pd.l=0.18,pr.w=0.42,pr.l=0.15,sw.w=5,dio.w=35"
