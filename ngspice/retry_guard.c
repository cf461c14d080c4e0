/*
 * Retry guard for the ASAP7 kit's BSIM-CMG model under ngspice 45.
 *
 * Why it exists (design notes, "Simulator stops and the retry guard"): the kit's BSIM-CMG has no
 * voltage limiting, and ngspice limits only its built-in MOSFETs, so Newton can run away on a fast
 * edge at a node of little capacitance. Once an iterate is non-finite it stays so: ngspice 45 keeps
 * the failed attempt's last iterate as the start of the retry at an eighth of the step, its OSDI
 * load linearises every OSDI device around it, and its built-in capacitors read it too, so every
 * retry starts from NaN until the step falls below its minimum ("Timestep too small").
 *
 * What it changes: where a Newton iteration of a transient step starts, once the iterate has run
 * away. The library is loaded after the kit's (an `osdi` line after the kit's in .spiceinit). On
 * load it finds the kit's descriptor among the loaded libraries, checks that its layout is the one
 * this file was written for, and wraps its eval. The wrapper keeps a copy of the solution at the
 * first evaluation after each accepted time point (where ngspice's incoming iterate is that
 * solution). At the first evaluation of every later Newton iteration, and of every retry, whose
 * incoming iterate holds a non-finite value or a BSIM-CMG node beyond RUNAWAY_VOLTS, it writes that
 * copy back into the iterate, so the iteration starts again from the last accepted solution. An
 * attempt that runs away therefore ends on a finite iterate, and its retry at a shorter step starts
 * from the last accepted solution, not from NaN. Nothing else is touched: where it does not act,
 * every value ngspice computes is the same as without it.
 *
 * It fails the run (a message that starts with "Error:" and exit status 1) where it cannot act:
 * no kit descriptor, a layout other than OSDI 0.4 with a 360-byte descriptor, an eval called from
 * a second thread, or a solution vector whose size it cannot read. At exit it prints the number of
 * step attempts in which it acted, as "retry_guard_restarts = N".
 *
 * The OSDI declarations below are written from the OSDI 0.4 descriptor layout (ngspice's
 * src/osdi/osdi.h); only the leading fields that this file reads are declared.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <link.h>
#include <malloc.h>
#include <math.h>
#include <pthread.h>
#include <stddef.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* The layout this file was written for: the kit's bsimcmg.osdi exports these. */
#define KIT_VERSION_MAJOR 0u
#define KIT_VERSION_MINOR 4u
#define KIT_DESCRIPTOR_SIZE 360u
#define KIT_DESCRIPTOR_NAME "bsimcmg_va"

/* An iterate with a BSIM-CMG node beyond this many volts has run away. In the probe decks of the design
 * notes, Newton iterates that went on to converge reached 5.4 V at most, and those that ended non-finite
 * passed 10 V first. */
#define RUNAWAY_VOLTS 10.0

/* OSDI evaluation flags read here */
#define CALC_REACT_RESIDUAL 2u

typedef struct guard_sim_paras {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} guard_sim_paras;

typedef struct guard_sim_info {
    guard_sim_paras paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} guard_sim_info;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, guard_sim_info *info);

/* The leading fields of an OSDI 0.4 descriptor, up to eval */
typedef struct guard_descriptor {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    eval_fn eval;
} guard_descriptor;

_Static_assert(offsetof(guard_descriptor, node_mapping_offset) == 96, "OSDI 0.4 layout");
_Static_assert(offsetof(guard_descriptor, instance_size) == 116, "OSDI 0.4 layout");
_Static_assert(offsetof(guard_descriptor, eval) == 152, "OSDI 0.4 layout");
_Static_assert(offsetof(guard_sim_info, prev_solve) == 40, "OSDI 0.4 layout");
_Static_assert(offsetof(guard_sim_info, flags) == 64, "OSDI 0.4 layout");

/* What ngspice reads from an OSDI library: this one adds no device. */
const uint32_t OSDI_VERSION_MAJOR = KIT_VERSION_MAJOR;
const uint32_t OSDI_VERSION_MINOR = KIT_VERSION_MINOR;
const uint32_t OSDI_NUM_DESCRIPTORS = 0;
const uint32_t OSDI_DESCRIPTOR_SIZE = KIT_DESCRIPTOR_SIZE;
const unsigned char OSDI_DESCRIPTORS[KIT_DESCRIPTOR_SIZE] = {0};

static struct {
    guard_descriptor *kit;
    eval_fn kit_eval;
    pthread_t thread;
    int have_thread;
    double last_time;        /* abstime of the last step attempt, -1 outside a transient */
    double *snapshot;        /* the solution at the last accepted time point */
    size_t snapshot_len;     /* doubles in the snapshot, 0 when none is valid */
    size_t snapshot_cap;
    unsigned char *osdi_node; /* 1 where a solution index is a node of a BSIM-CMG instance */
    size_t osdi_node_cap;
    size_t osdi_node_top;    /* highest such index, plus one */
    double snapshot_time;    /* time of that solution */
    void *first_inst;        /* the instance evaluated first in each Newton iteration */
    double *last_solve;      /* the iterate seen by the last evaluation */
    double acted_time;       /* the step attempt in which it last acted */
    unsigned long restarts;  /* step attempts in which it put the solution back */
    unsigned long iterations; /* Newton iterations that it started from the solution */
} guard = {.last_time = -1.0, .acted_time = -1.0};

static void fail(const char *what)
{
    fprintf(stdout, "Error: retry guard: %s\n", what);
    fprintf(stderr, "Error: retry guard: %s\n", what);
    fflush(NULL);
    _exit(1);
}

/* Doubles in an ngspice solution vector, from its allocation (ngspice allocates it with calloc). */
static size_t vector_length(const double *vector)
{
    size_t bytes = malloc_usable_size((void *)vector);
    if (bytes < sizeof(double))
        fail("cannot read the size of the solution vector");
    return bytes / sizeof(double);
}

static void mark_nodes(void *inst)
{
    const uint32_t *mapping = (const uint32_t *)((char *)inst + guard.kit->node_mapping_offset);
    for (uint32_t i = 0; i < guard.kit->num_nodes; i++) {
        size_t index = mapping[i];
        if (index == UINT32_MAX)
            continue;
        if (index >= guard.osdi_node_cap) {
            size_t cap = guard.osdi_node_cap ? guard.osdi_node_cap : 1024;
            while (cap <= index)
                cap *= 2;
            unsigned char *grown = realloc(guard.osdi_node, cap);
            if (!grown)
                fail("out of memory");
            memset(grown + guard.osdi_node_cap, 0, cap - guard.osdi_node_cap);
            guard.osdi_node = grown;
            guard.osdi_node_cap = cap;
        }
        guard.osdi_node[index] = 1;
        if (index + 1 > guard.osdi_node_top)
            guard.osdi_node_top = index + 1;
    }
}

static void take_snapshot(const double *solution)
{
    size_t length = vector_length(solution);
    if (length < guard.osdi_node_top)
        fail("the solution vector is shorter than the BSIM-CMG nodes it serves");
    if (length > guard.snapshot_cap) {
        double *grown = realloc(guard.snapshot, length * sizeof(double));
        if (!grown)
            fail("out of memory");
        guard.snapshot = grown;
        guard.snapshot_cap = length;
    }
    memcpy(guard.snapshot, solution, length * sizeof(double));
    guard.snapshot_len = length;
}

/* Index of the first value that shows a runaway iterate, or -1 */
static long runaway_at(const double *solution, size_t length)
{
    for (size_t i = 1; i < length; i++) {
        double value = solution[i];
        if (!isfinite(value))
            return (long)i;
        if (i < guard.osdi_node_top && guard.osdi_node[i] && fabs(value) > RUNAWAY_VOLTS)
            return (long)i;
    }
    return -1;
}

static uint32_t guarded_eval(void *handle, void *inst, void *model, guard_sim_info *info)
{
    if (!guard.have_thread) {
        guard.thread = pthread_self();
        guard.have_thread = 1;
    } else if (!pthread_equal(guard.thread, pthread_self())) {
        fail("BSIM-CMG evaluated from a second thread; the guard needs num_threads=1");
    }
    mark_nodes(inst);
    if (!(info->flags & CALC_REACT_RESIDUAL)) {
        /* not a transient time step: an operating point, AC or noise */
        guard.last_time = -1.0;
        guard.snapshot_len = 0;
        guard.first_inst = NULL;
        return guard.kit_eval(handle, inst, model, info);
    }
    if (!guard.first_inst)
        guard.first_inst = inst;
    int new_attempt = info->abstime != guard.last_time;
    if (new_attempt && info->abstime > guard.last_time) {
        /* time moved on, so the incoming iterate is the solution accepted at the last attempt's time */
        take_snapshot(info->prev_solve);
        guard.snapshot_time = guard.last_time > 0.0 ? guard.last_time : 0.0;
    } else if ((new_attempt || inst == guard.first_inst || info->prev_solve != guard.last_solve) && guard.snapshot_len) {
        /* the first evaluation of a Newton iteration, or of a retry at a shorter step */
        size_t length = vector_length(info->prev_solve);
        long bad = runaway_at(info->prev_solve, length);
        if (bad >= 0) {
            if (length != guard.snapshot_len)
                fail("the solution vector changed size inside a transient");
            double seen = info->prev_solve[bad];
            memcpy(info->prev_solve, guard.snapshot, length * sizeof(double));
            guard.iterations++;
            if (guard.acted_time != info->abstime) {
                guard.acted_time = info->abstime;
                guard.restarts++;
                fprintf(stdout, "retry guard: restart %lu at t %.9e s from the solution at %.9e s, index %ld held %g\n",
                        guard.restarts, info->abstime, guard.snapshot_time, bad, seen);
            }
        }
    }
    guard.last_time = info->abstime;
    guard.last_solve = info->prev_solve;
    return guard.kit_eval(handle, inst, model, info);
}

static int find_kit(struct dl_phdr_info *object, size_t size, void *found)
{
    (void)size;
    if (!object->dlpi_name || !object->dlpi_name[0])
        return 0;
    void *handle = dlopen(object->dlpi_name, RTLD_NOW | RTLD_NOLOAD);
    if (!handle)
        return 0;
    const uint32_t *count = dlsym(handle, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *major = dlsym(handle, "OSDI_VERSION_MAJOR");
    const uint32_t *minor = dlsym(handle, "OSDI_VERSION_MINOR");
    const uint32_t *size_of = dlsym(handle, "OSDI_DESCRIPTOR_SIZE");
    char *descriptors = dlsym(handle, "OSDI_DESCRIPTORS");
    if (!count || !major || !minor || !descriptors || (void *)descriptors == (void *)OSDI_DESCRIPTORS) {
        dlclose(handle);
        return 0;
    }
    if (*major != KIT_VERSION_MAJOR || *minor != KIT_VERSION_MINOR || !size_of || *size_of != KIT_DESCRIPTOR_SIZE) {
        char message[256];
        snprintf(message, sizeof message, "%s is OSDI %u.%u with %u-byte descriptors, not the 0.4 and 360 written for",
                 object->dlpi_name, *major, *minor, size_of ? *size_of : 0u);
        fail(message);
    }
    for (uint32_t i = 0; i < *count; i++) {
        guard_descriptor *descriptor = (guard_descriptor *)(descriptors + (size_t)i * KIT_DESCRIPTOR_SIZE);
        if (descriptor->name && strcmp(descriptor->name, KIT_DESCRIPTOR_NAME) == 0) {
            *(guard_descriptor **)found = descriptor;
            return 1; /* the handle stays open, so the kit stays loaded */
        }
    }
    dlclose(handle);
    return 0;
}

__attribute__((constructor)) static void guard_load(void)
{
    guard_descriptor *kit = NULL;
    dl_iterate_phdr(find_kit, &kit);
    if (!kit)
        fail("no " KIT_DESCRIPTOR_NAME " descriptor is loaded; load the kit's bsimcmg.osdi before this library");
    if (!kit->eval || kit->num_nodes == 0 || kit->num_nodes > 64 || kit->num_terminals > kit->num_nodes ||
        kit->node_mapping_offset + kit->num_nodes * sizeof(uint32_t) > kit->instance_size)
        fail("the " KIT_DESCRIPTOR_NAME " descriptor does not read as the layout written for");
    Dl_info where;
    if (!dladdr((void *)kit->eval, &where) || !dladdr((void *)kit, &where))
        fail("the " KIT_DESCRIPTOR_NAME " eval lies in no loaded library");
    if (kit->eval == guarded_eval)
        fail("loaded twice");
    /* The descriptor lies in the kit's read-only-after-relocation data: open its page to write one pointer. */
    long page = sysconf(_SC_PAGESIZE);
    uintptr_t start = (uintptr_t)&kit->eval & ~(uintptr_t)(page - 1);
    if (mprotect((void *)start, (size_t)page, PROT_READ | PROT_WRITE) != 0)
        fail("cannot open the descriptor's page to wrap eval");
    guard.kit = kit;
    guard.kit_eval = kit->eval;
    kit->eval = guarded_eval;
    if (mprotect((void *)start, (size_t)page, PROT_READ) != 0)
        fail("cannot close the descriptor's page");
    fprintf(stdout, "retry guard: wrapping %s eval\n", kit->name);
}

__attribute__((destructor)) static void guard_unload(void)
{
    if (guard.kit) {
        fprintf(stdout, "retry guard: %lu Newton iterations started from the last accepted solution\n", guard.iterations);
        fprintf(stdout, "retry_guard_restarts = %lu\n", guard.restarts);
        fflush(stdout);
    }
}
