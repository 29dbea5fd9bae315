/* ------------------------------------------------------------------------- */
/* branch_fork.c  VPI $branch_fork for branching model runs                  */
/* ------------------------------------------------------------------------- */

#include <stdio.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>
#include <vpi_user.h>

/* Returns 0 in the child and, once the child has ended, 1 in the parent when
   the child exited cleanly and -1 otherwise. Every open file is flushed
   before the fork, so no buffered line is written twice. */
static PLI_INT32 branch_fork(PLI_BYTE8 *data)
{
    vpiHandle call = vpi_handle(vpiSysTfCall, NULL);
    s_vpi_value value;
    pid_t child;
    int status, result = -1;

    (void)data;

    /* flush and fork */
    vpi_flush();
    fflush(NULL);
    child = fork();

    /* child goes on, parent waits */
    if (child == 0)
        result = 0;
    else if (child > 0 && waitpid(child, &status, 0) == child)
        result = (WIFEXITED(status) && WEXITSTATUS(status) == 0) ? 1 : -1;

    value.format = vpiIntVal;
    value.value.integer = result;
    vpi_put_value(call, &value, NULL, vpiNoDelay);
    return 0;
}

/* registration */
static void branch_register(void)
{
    s_vpi_systf_data call = {vpiSysFunc, vpiIntFunc, "$branch_fork", branch_fork, 0, 0, 0};
    vpi_register_systf(&call);
}

void (*vlog_startup_routines[])(void) = {branch_register, 0};
