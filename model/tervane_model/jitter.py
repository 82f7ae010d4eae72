"""placeholder, replaced below"""
class JitterError(ValueError):
    pass
def jitter(*a, **k):
    raise JitterError("not built yet")
