__all__ = ["Cell", "cmim_array", "guard_ring", "hbt_array", "hv_mirror_n", "hv_mirror_p", "rppd_array"]


def __getattr__(name):
    # Load the primitives on first use, because they bring in laygo2 and klayout, which the
    # checks that signoff runs after every bench do not need.
    if name in __all__:
        from virtloop import library
        return getattr(library, name)
    raise AttributeError(f"module 'virtloop' has no attribute {name!r}")
