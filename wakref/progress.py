# ------------------------------------------------------------------------------
# progress.py  one console line per finished part of a long step
# ------------------------------------------------------------------------------


def report(step, done, total, what=""):
    note = f" ({what})" if what else ""
    print(f"{step}: {done} of {total} done, {total - done} left{note}", flush=True)
