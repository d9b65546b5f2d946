/* Preload probe that logs OSDI instances whose Newton iterate leaves the supply range. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* OSDI 0.3 layout, only the fields read here */
typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct { SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state; uint32_t flags; } SimInfo;
typedef struct { char *name; char *units; char *residual_units; uint32_t resist_off, react_off, resist_lim_off, react_lim_off; int is_flow; } Node;
typedef struct { uint32_t kind; char *name; } Handle;
typedef uint32_t (*EvalFn)(void *, void *, void *, SimInfo *);

#define DESCR_NODES 16
#define DESCR_NODE_MAPPING 96
#define DESCR_EVAL 152
#define MAX_LIBS 8
#define NO_OFFSET 0xffffffffu

static char *descriptor[MAX_LIBS];
static EvalFn original[MAX_LIBS];
static int libs;
static double from_time, threshold = 3.0;
static long max_lines = 2000, lines, calls;
static double step_time = -1;

static uint32_t probe(int lib, void *handle, void *inst, void *model, SimInfo *info)
{
    uint32_t flags = original[lib](handle, inst, model, info);
    if (info->abstime < from_time || lines > max_lines)
        return flags;
    calls++;

    /* new time point */
    if (info->abstime != step_time) {
        fprintf(stderr, "PROBE step t=%.12e\n", info->abstime);
        step_time = info->abstime;
    }

    char *d = descriptor[lib];
    uint32_t num_nodes = *(uint32_t *)(d + 8), terminals = *(uint32_t *)(d + 12);
    Node *nodes = *(Node **)(d + DESCR_NODES);
    uint32_t *map = (uint32_t *)((char *)inst + *(uint32_t *)(d + DESCR_NODE_MAPPING));
    int not_finite = 0;
    double largest = 0;
    for (uint32_t i = 0; i < terminals; i++) {
        double v = info->prev_solve[map[i]];
        if (!isfinite(v)) not_finite = 1;
        if (fabs(v) > largest) largest = fabs(v);
    }
    for (uint32_t i = 0; i < num_nodes; i++) {
        uint32_t off = nodes[i].resist_off;
        if (off != NO_OFFSET && !isfinite(*(double *)((char *)inst + off))) not_finite = 1;
    }
    if (not_finite || largest > threshold) {
        lines++;
        fprintf(stderr, "PROBE call=%ld t=%.12e %s finite=%d vmax=%g terminals:", calls, info->abstime,
                ((Handle *)handle)->name, !not_finite, largest);
        for (uint32_t i = 0; i < terminals; i++)
            fprintf(stderr, " %.4g", info->prev_solve[map[i]]);
        fprintf(stderr, "\n");
    }
    return flags;
}

#define PROBE(k) static uint32_t probe##k(void *h, void *i, void *m, SimInfo *s) { return probe(k, h, i, m, s); }
PROBE(0) PROBE(1) PROBE(2) PROBE(3) PROBE(4) PROBE(5) PROBE(6) PROBE(7)
static EvalFn probes[MAX_LIBS] = { probe0, probe1, probe2, probe3, probe4, probe5, probe6, probe7 };

/* ngspice finds each library's descriptors by dlsym, so the eval entry is swapped there */
void *dlsym(void *lib, const char *symbol)
{
    static void *(*real)(void *, const char *);
    if (!real) {
        real = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.34");
        if (!real) real = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.2.5");
        char *value;
        if ((value = getenv("PROBE_FROM"))) from_time = atof(value);
        if ((value = getenv("PROBE_VMAX"))) threshold = atof(value);
        if ((value = getenv("PROBE_LINES"))) max_lines = atol(value);
    }
    void *found = real(lib, symbol);
    if (found && strcmp(symbol, "OSDI_DESCRIPTORS") == 0 && libs < MAX_LIBS) {
        char *d = found;
        long page = sysconf(_SC_PAGESIZE);
        mprotect((void *)((uintptr_t)(d + DESCR_EVAL) & ~(uintptr_t)(page - 1)), 2 * page, PROT_READ | PROT_WRITE);
        descriptor[libs] = d;
        original[libs] = *(EvalFn *)(d + DESCR_EVAL);
        *(EvalFn *)(d + DESCR_EVAL) = probes[libs];
        fprintf(stderr, "PROBE on %s\n", *(char **)d);
        libs++;
    }
    return found;
}
