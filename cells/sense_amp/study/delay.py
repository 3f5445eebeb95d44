# Delay of each sense from the wave files that frun.sh writes (study only)
import sys,glob
# columns: t dl t dlb t y t yb t a t b t q t dout
def delay(fn, vdd, sense, t0=3.0e-9, t1=5.0e-9):
    rows=[list(map(float,l.split())) for l in open(fn) if l.strip()]
    if not rows or rows[-1][0] < t1:
        sys.exit('delay.py: %s stops before %g s' % (fn, t1))
    want_high = (sense=='b')
    last=None
    for r in rows:
        t=r[0]; d=r[15]
        if t<t0 or t>t1: continue
        wrong = (d < vdd/2) if want_high else (d > vdd/2)
        if wrong: last=t
    if last is None: return 0.0
    return (last-t0)*1e9
files=sorted(glob.glob('f_*_[ab].txt'))
if not files:
    sys.exit('delay.py: no wave files f_*_[ab].txt here')
for fn in files:
    p=fn[2:-4].split('_'); vdd=float(p[1])
    print(fn, '%.3f'%delay(fn,vdd,p[3]))
