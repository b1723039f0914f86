[clock]
period_us = 125.0 # ÿþ
