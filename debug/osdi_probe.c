/* Stand-in for one of the kit's OSDI libraries (PSP103, r3_cmc). It loads the real library, hands its
 * descriptors to ngspice with eval wrapped, and reports on stderr where a Newton iterate leaves the rails
 * and which device first returns a non-finite residual or Jacobian. Results are those of the real model. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* OSDI 0.4 layout, as far as it is used here */
typedef struct { char **names; double *values; char **names_string; char **values_string; } SimParameters;
typedef struct {
  SimParameters parameters;
  double abstime;
  double *prev_solve, *prev_state, *next_state;
  uint32_t flags;
} SimInfo;
typedef struct { uint32_t node_1, node_2; } NodePair;
typedef struct {
  char *name, *units, *residual_units;
  uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
  bool is_flow;
} Node;
typedef struct {
  char *name;
  uint32_t num_nodes, num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  NodePair *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src, num_params, num_instance_params, num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off, bound_step_offset,
      instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*eval)(void *handle, void *instance, void *model, SimInfo *info);
  void *load_noise, *load_residual_resist, *load_residual_react, *load_limit_rhs_resist, *load_limit_rhs_react,
      *load_spice_rhs_dc, *load_spice_rhs_tran, *load_jacobian_resist, *load_jacobian_react, *load_jacobian_tran,
      *given_flag_model, *given_flag_instance;
  uint32_t num_resistive_jacobian_entries, num_reactive_jacobian_entries;
  void (*write_jacobian_array_resist)(void *instance, void *model, double *destination);
  void (*write_jacobian_array_react)(void *instance, void *model, double *destination);
} Descriptor;

#define CALC_RESIST_RESIDUAL 1
#define CALC_REACT_RESIDUAL 2
#define CALC_RESIST_JACOBIAN 4
#define CALC_REACT_JACOBIAN 8
#define MAX_WILD_REPORTS 20
#define MAX_NONFINITE_REPORTS 50

/* symbols that ngspice reads, filled from the real library on load */
uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
char OSDI_DESCRIPTORS[0x168], OSDI_NATURES[0x200], OSDI_DISCIPLINES[0x1b8], OSDI_ATTRIBUTES[0x780];
void *osdi_log;

static void **real_log;
static Descriptor *real;
static double wild = 100.0, dump_from = -1;
static bool per_iteration, restart_from_accepted, seen_bad_input;
static long evaluations, wild_reports, nonfinite_reports;

/* iteration bookkeeping: an iteration starts when the first instance is evaluated again */
static void *first_instance;
static double iteration_time = -1, iteration_max;
static long iteration, iteration_nonfinite;
static uint32_t largest_index, iteration_node;
static char iteration_where[256];
static double *solution;
static char **index_names;

static const char *instance_name(void *handle) { return *(char **)((char *)handle + 8); }

static void copy_symbol(void *library, const char *name, void *destination, size_t size) {
  void *source = dlsym(library, name);
  if (!source) {
    fprintf(stderr, "osdi_probe: %s lacks %s\n", REAL_LIBRARY, name);
    exit(1);
  }
  memcpy(destination, source, size);
}

static uint32_t probe_eval(void *handle, void *instance, void *model, SimInfo *info);

__attribute__((constructor)) static void probe_load(void) {
  void *library = dlopen(REAL_LIBRARY, RTLD_NOW | RTLD_LOCAL);
  if (!library) {
    fprintf(stderr, "osdi_probe: %s\n", dlerror());
    exit(1);
  }
  copy_symbol(library, "OSDI_VERSION_MAJOR", &OSDI_VERSION_MAJOR, 4);
  copy_symbol(library, "OSDI_VERSION_MINOR", &OSDI_VERSION_MINOR, 4);
  copy_symbol(library, "OSDI_NUM_DESCRIPTORS", &OSDI_NUM_DESCRIPTORS, 4);
  copy_symbol(library, "OSDI_DESCRIPTOR_SIZE", &OSDI_DESCRIPTOR_SIZE, 4);
  copy_symbol(library, "OSDI_NATURES_LEN", &OSDI_NATURES_LEN, 4);
  copy_symbol(library, "OSDI_DISCIPLINES_LEN", &OSDI_DISCIPLINES_LEN, 4);
  copy_symbol(library, "OSDI_ATTRIBUTES_LEN", &OSDI_ATTRIBUTES_LEN, 4);
  copy_symbol(library, "OSDI_DESCRIPTORS", OSDI_DESCRIPTORS, sizeof OSDI_DESCRIPTORS);
  copy_symbol(library, "OSDI_NATURES", OSDI_NATURES, sizeof OSDI_NATURES);
  copy_symbol(library, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, sizeof OSDI_DISCIPLINES);
  copy_symbol(library, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, sizeof OSDI_ATTRIBUTES);
  if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS != 1 ||
      OSDI_DESCRIPTOR_SIZE != sizeof OSDI_DESCRIPTORS) {
    fprintf(stderr, "osdi_probe: %s is not a single OSDI 0.4 descriptor\n", REAL_LIBRARY);
    exit(1);
  }
  real_log = dlsym(library, "osdi_log");
  real = dlsym(library, "OSDI_DESCRIPTORS");
  ((Descriptor *)OSDI_DESCRIPTORS)->eval = probe_eval;

  if (getenv("PROBE_WILD")) wild = atof(getenv("PROBE_WILD"));
  if (getenv("PROBE_DUMP_FROM")) dump_from = atof(getenv("PROBE_DUMP_FROM"));
  per_iteration = getenv("PROBE_ITERATIONS") != NULL;
  restart_from_accepted = getenv("PROBE_RESTART_FROM_ACCEPTED") != NULL;
}

static void report(const char *what, void *handle, void *instance, SimInfo *info, uint32_t returned) {
  uint32_t *map = (uint32_t *)((char *)instance + real->node_mapping_offset);
  fprintf(stderr, "probe %s t=%.9e evaluation=%ld flags=%#x returned=%u %s:", what, info->abstime, evaluations,
          info->flags, returned, instance_name(handle));
  for (uint32_t i = 0; i < real->num_nodes; i++)
    fprintf(stderr, " %s[%u]=%.6g", real->nodes[i].name, map[i], info->prev_solve[map[i]]);
  fprintf(stderr, " | residuals");
  for (uint32_t i = 0; i < real->num_nodes; i++) {
    Node *node = &real->nodes[i];
    double resist = node->resist_residual_off != UINT32_MAX ? *(double *)((char *)instance + node->resist_residual_off) : 0;
    double react = node->react_residual_off != UINT32_MAX ? *(double *)((char *)instance + node->react_residual_off) : 0;
    fprintf(stderr, " %s=%.4g/%.4g", node->name, resist, react);
  }
  fprintf(stderr, "\n");
}

/* one line a Newton iteration, and the whole iterate once dumping has started */
static void close_iteration(void) {
  if (per_iteration && iteration > 0)
    fprintf(stderr, "probe ITERATION t=%.9e n=%ld max=%.6g at [%u] %s nonfinite=%ld\n", iteration_time, iteration,
            iteration_max, iteration_node, iteration_where, iteration_nonfinite);
}

static void dump_iterate(double time, long number) {
  static bool named;
  if (dump_from < 0 || time < dump_from || !solution) return;
  if (!named) {
    fprintf(stderr, "probe NAMES");
    for (uint32_t i = 1; i <= largest_index; i++) fprintf(stderr, " %s", index_names[i] ? index_names[i] : "?");
    fprintf(stderr, "\n");
    named = true;
  }
  fprintf(stderr, "probe DUMP t=%.9e n=%ld", time, number);
  for (uint32_t i = 1; i <= largest_index; i++) fprintf(stderr, " %.6g", solution[i]);
  fprintf(stderr, "\n");
}

__attribute__((destructor)) static void probe_end(void) { close_iteration(); }

static void name_index(uint32_t index, void *handle, const char *terminal) {
  static uint32_t size;
  if (index >= size) {
    uint32_t grown = index + 1024;
    index_names = realloc(index_names, grown * sizeof *index_names);
    memset(index_names + size, 0, (grown - size) * sizeof *index_names);
    size = grown;
  }
  if (!index_names[index]) {
    char text[256];
    snprintf(text, sizeof text, "%s.%s", instance_name(handle), terminal);
    index_names[index] = strdup(text);
  }
}

/* A diagnosis only, never a bench result: ngspice starts a shortened step again from the iterate that failed,
 * and its own models restart from predicted voltages while OSDI models read that iterate. This puts the last
 * accepted solution back before a step that goes back in time. */
static void restart(SimInfo *info) {
  static double *accepted;
  static long restarts;
  if (largest_index == 0) return;
  if (info->abstime > iteration_time) {
    accepted = realloc(accepted, (largest_index + 1) * sizeof *accepted);
    memcpy(accepted, info->prev_solve, (largest_index + 1) * sizeof *accepted);
  } else if (accepted) {
    memcpy(info->prev_solve + 1, accepted + 1, largest_index * sizeof *accepted);
    if (restarts++ < MAX_WILD_REPORTS)
      fprintf(stderr, "probe RESTART t=%.9e from the solution accepted before it\n", info->abstime);
  }
}

static uint32_t probe_eval(void *handle, void *instance, void *model, SimInfo *info) {
  *real_log = osdi_log;
  uint32_t *map = (uint32_t *)((char *)instance + real->node_mapping_offset);

  /* iteration boundary */
  if (!first_instance) first_instance = instance;
  if (restart_from_accepted && instance == first_instance && info->abstime != iteration_time)
    restart(info);
  if (instance == first_instance) {
    close_iteration();
    iteration = info->abstime == iteration_time ? iteration + 1 : 1;
    iteration_time = info->abstime;
    iteration_max = 0;
    iteration_nonfinite = 0;
    solution = info->prev_solve;
    dump_iterate(iteration_time, iteration);
  }

  uint32_t returned = real->eval(handle, instance, model, info);
  evaluations++;

  /* inputs */
  bool bad_input = false, wild_input = false;
  for (uint32_t i = 0; i < real->num_nodes; i++) {
    double voltage = info->prev_solve[map[i]];
    if (map[i] > largest_index) largest_index = map[i];
    if (dump_from >= 0) name_index(map[i], handle, real->nodes[i].name);
    if (!isfinite(voltage)) {
      bad_input = true;
      iteration_nonfinite++;
      continue;
    }
    if (fabs(voltage) > wild) wild_input = true;
    if (fabs(voltage) > iteration_max) {
      iteration_max = fabs(voltage);
      iteration_node = map[i];
      snprintf(iteration_where, sizeof iteration_where, "%s.%s", instance_name(handle), real->nodes[i].name);
    }
  }

  /* residuals and Jacobian */
  bool bad_output = false;
  for (uint32_t i = 0; i < real->num_nodes; i++) {
    Node *node = &real->nodes[i];
    if ((info->flags & CALC_RESIST_RESIDUAL) && node->resist_residual_off != UINT32_MAX &&
        !isfinite(*(double *)((char *)instance + node->resist_residual_off)))
      bad_output = true;
    if ((info->flags & CALC_REACT_RESIDUAL) && node->react_residual_off != UINT32_MAX &&
        !isfinite(*(double *)((char *)instance + node->react_residual_off)))
      bad_output = true;
  }
  double entries[4096];
  if (!bad_output && (info->flags & CALC_RESIST_JACOBIAN) && real->num_resistive_jacobian_entries <= 4096) {
    real->write_jacobian_array_resist(instance, model, entries);
    for (uint32_t i = 0; i < real->num_resistive_jacobian_entries; i++)
      if (!isfinite(entries[i])) bad_output = true;
  }
  if (!bad_output && (info->flags & CALC_REACT_JACOBIAN) && real->num_reactive_jacobian_entries <= 4096) {
    real->write_jacobian_array_react(instance, model, entries);
    for (uint32_t i = 0; i < real->num_reactive_jacobian_entries; i++)
      if (!isfinite(entries[i])) bad_output = true;
  }

  if (bad_output && !bad_input && nonfinite_reports < MAX_NONFINITE_REPORTS) {
    report("NONFINITE_FROM_FINITE", handle, instance, info, returned);
    nonfinite_reports++;
  } else if (bad_input && !seen_bad_input) {
    report("FIRST_NONFINITE_INPUT", handle, instance, info, returned);
    seen_bad_input = true;
  } else if (wild_input && !bad_input && wild_reports < MAX_WILD_REPORTS) {
    report("WILD_INPUT", handle, instance, info, returned);
    wild_reports++;
  }
  return returned;
}
